#!/usr/bin/env tclsh
# mesh.tcl OUT.spice: an inverter latch beside a 6 x 6 mesh of resistors

set size 6
set lines [list "* mesh: an inverter latch beside a $size x $size mesh of resistors, written by tests/cases/mesh.tcl" \
    ".subckt mesh VDD VSS x y"]
set count 0
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        if {$row + 1 < $size} {
            lappend lines "R[incr count] m${row}_$column m[expr {$row + 1}]_$column 1k"
        }
        if {$column + 1 < $size} {
            lappend lines "R[incr count] m${row}_$column m${row}_[expr {$column + 1}] 1k"
        }
    }
}
set last [expr {$size - 1}]
lappend lines "R[incr count] VDD m0_0 1k" "R[incr count] m${last}_$last VSS 1k"

lappend lines \
    "XMN1 y x VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
    "XMP1 y x VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1" \
    "XMN2 x y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1" \
    "XMP2 x y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1" \
    ".ends"

set handle [open [lindex $argv 0] w]
puts $handle [join $lines \n]
close $handle
