namespace eval gorgebias {
    variable libdir [file dirname [file normalize [info script]]]
}

foreach part {draw ring npn rppd mos route} {
    source [file join $gorgebias::libdir $part.tcl]
}

package provide gorgebias 0.1
