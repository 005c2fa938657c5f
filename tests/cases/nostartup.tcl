#!/usr/bin/env tclsh
# nostartup.tcl REF10U.spice OUT.spice: ref10u with its start-up devices left out
# comment lines are dropped too, because the netlister writes the schematic's full path

set startup {XMPS1 XMPS2 XMNS1 XMNS2 XMNS3 XMNS4}
lassign $argv input output
set handle [open $input]
set text [read $handle]
close $handle

set kept {}
set dropped {}
foreach line [split [string trimright $text \n] \n] {
    if {[string index $line 0] eq "*"} {
        continue
    }
    if {[lindex [split $line] 0] in $startup} {
        lappend dropped [lindex [split $line] 0]
    } else {
        lappend kept $line
    }
}
if {[lsort $dropped] ne [lsort $startup]} {
    puts stderr "nostartup.tcl: found [lsort $dropped] of [lsort $startup]"
    exit 1
}

set handle [open $output w]
puts $handle "* ref10u without its start-up, written by tests/cases/nostartup.tcl"
puts $handle [join $kept \n]
close $handle
