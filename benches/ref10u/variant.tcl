#!/usr/bin/env tclsh
# writes a study copy of the ref10u netlist
#   variant.tcl nostartup IN OUT   the start-up branch removed
#   variant.tcl open IN OUT        subcircuit ref10u_open with port px on the gates of MP1 and MP4

proc fail {message} {
    puts stderr "variant.tcl: $message"
    exit 1
}

lassign $argv kind input output
if {[llength $argv] != 3 || $kind ni {nostartup open}} {
    fail "usage: variant.tcl nostartup|open IN OUT"
}
if {[catch {open $input} handle]} {
    fail "cannot read $input"
}
set lines [split [read $handle] \n]
close $handle

set startup {XMPS1 XMPS2 XMNS1 XMNS2 XMNS3 XMNS4}
set opened {XMP1 XMP4}
set found {}
set result {}
foreach line $lines {
    set name [lindex $line 0]
    if {[string match -nocase .subckt* $line]} {
        if {$line ne ".subckt ref10u VDD VSS EN IOUT"} {
            fail "unexpected subcircuit line: $line"
        }
        if {$kind eq "open"} {
            set line ".subckt ref10u_open VDD VSS EN IOUT px"
        }
    } elseif {$kind eq "nostartup" && $name in $startup} {
        lappend found $name
        continue
    } elseif {$kind eq "open" && $name in $opened} {
        if {[lindex $line 2] ne "pg"} {
            fail "$name has its gate on [lindex $line 2], not pg"
        }
        set line [lreplace $line 2 2 px]
        lappend found $name
    }
    lappend result $line
}

set wanted [expr {$kind eq "open" ? $opened : $startup}]
if {[lsort $found] ne [lsort $wanted]} {
    fail "found [lsort $found] of [lsort $wanted] in $input"
}
set handle [open $output w]
puts $handle "* $kind copy of ref10u, written by benches/ref10u/variant.tcl"
puts -nonewline $handle [join $result \n]
close $handle
