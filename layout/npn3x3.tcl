set inner [gorgebias::npn_array 0 0 3 3 1 2]
lassign $inner x1 y1 x2 y2
gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
gorgebias::make_ports
