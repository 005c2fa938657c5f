# a column, so that each row ties its own VSS track to the ring
set column [gorgebias::mos_column 0 0 sg13_hv_nmos {
    MNS4 0.5 4 {su ng VSS}
    MNI 1 0.5 {enb en VSS}
    MW 0.3 20 {dw gw sw}
}]
lassign [dict get $column box] x1 y1 x2 y2
lassign [gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] a1
foreach row [lrange [dict get $column rows] 0 1] {
    gorgebias::tie $row VSS [expr {$a1 + 0.39}]
}
gorgebias::make_ports
