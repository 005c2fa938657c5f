lassign [gorgebias::rppd_array 0 0 0.5 2 1 {R} 0] x1 y1 x2 y2
gorgebias::ring_sub [expr {$x1 - 2.0}] $y1 [expr {$x2 + 2.0}] $y2 1.0
gorgebias::make_ports
