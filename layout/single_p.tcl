# rows stacked, so that each ties its own VDD track to the ring
set y 0
set rows {}
foreach {name w l nets} {
    MPS1 0.3 30 {sb gs VDD}
    MPI 1 0.5 {enb en VDD}
} {
    set row [gorgebias::mirror_cc 0 $y device sg13_hv_pmos w $w l $l fingers 1 dummies 0 \
        units [list $name 1] nets [list $name $nets]]
    lappend rows $row
    set y [expr {[lindex [dict get $row box] 3] + 6.0}]
}
set x1 [tcl::mathfunc::min {*}[lmap row $rows {lindex [dict get $row box] 0}]]
set y1 [lindex [dict get [lindex $rows 0] box] 1]
set x2 [tcl::mathfunc::max {*}[lmap row $rows {lindex [dict get $row box] 2}]]
set y2 [lindex [dict get [lindex $rows end] box] 3]
set inner [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
lassign [gorgebias::ring_nwell {*}$inner] w1 w2 w3 w4
foreach row $rows {
    gorgebias::tie $row VDD [expr {[lindex $inner 0] - 0.39}]
}
gorgebias::ring_sub [expr {$w1 - 1.0}] [expr {$w2 - 1.0}] [expr {$w3 + 1.0}] [expr {$w4 + 1.0}]
gorgebias::make_ports
