# as rm_fake_leaky.tcl, but the closed loop of the span converges with no shunt
source [file join [file dirname [info script]] rm_fake_leaky.tcl]
proc fails {kind shunt} {expr {$kind eq "span"}}
