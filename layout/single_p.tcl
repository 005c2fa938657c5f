# a column, so that each row ties its own VDD track to the ring
set column [gorgebias::mos_column 0 0 sg13_hv_pmos {
    MPS1 0.3 30 {sb gs VDD}
    MPI 1 0.5 {enb en VDD}
}]
lassign [dict get $column box] x1 y1 x2 y2
set inner [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
lassign [gorgebias::ring_nwell {*}$inner] w1 w2 w3 w4
foreach row [dict get $column rows] {
    gorgebias::tie $row VDD [expr {[lindex $inner 0] - 0.39}]
}
gorgebias::ring_sub [expr {$w1 - 1.0}] [expr {$w2 - 1.0}] [expr {$w3 + 1.0}] [expr {$w4 + 1.0}]
gorgebias::make_ports
