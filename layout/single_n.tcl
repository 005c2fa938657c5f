# rows stacked, so that each ties its own VSS track to the ring
set y 0
set rows {}
foreach {name w l nets} {
    MNS4 0.5 4 {su ng VSS}
    MNI 1 0.5 {enb en VSS}
    MW 0.3 20 {dw gw sw}
} {
    set row [gorgebias::mirror_cc 0 $y device sg13_hv_nmos w $w l $l fingers 1 dummies 0 \
        units [list $name 1] nets [list $name $nets]]
    lappend rows $row
    set y [expr {[lindex [dict get $row box] 3] + 6.0}]
}
set x1 [tcl::mathfunc::min {*}[lmap row $rows {lindex [dict get $row box] 0}]]
set y1 [lindex [dict get [lindex $rows 0] box] 1]
set x2 [tcl::mathfunc::max {*}[lmap row $rows {lindex [dict get $row box] 2}]]
set y2 [lindex [dict get [lindex $rows end] box] 3]
lassign [gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] a1
foreach row [lrange $rows 0 1] {
    gorgebias::tie $row VSS [expr {$a1 + 0.39}]
}
gorgebias::make_ports
