set device [gorgebias::mirror_cc 0 0 device sg13_hv_pmos w 4 l 1 fingers 1 dummies 0 \
    units {MP 1} nets {MP {d g VDD}}]
lassign [dict get $device box] x1 y1 x2 y2
set well [gorgebias::ring_nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
gorgebias::tie $device VDD [expr {$x1 - 0.5 - 0.39}]
lassign $well x1 y1 x2 y2
gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
gorgebias::make_ports
