lassign [gorgebias::rppd_array 0 0 1 3 3 {A B C} 2] x1 y1 x2 y2
gorgebias::ring_sub $x1 $y1 $x2 $y2
gorgebias::make_ports
