lassign [gorgebias::rppd_array 0 0 2 12 4 {A B} 1] x1 y1 x2 y2
gorgebias::ring_sub $x1 $y1 $x2 $y2
gorgebias::make_ports
