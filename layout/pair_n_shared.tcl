set pair [gorgebias::pair_id 0 0 device sg13_hv_nmos w 20 l 2 fingers 4 \
    names {MA MB} nets {MA {da ga s} MB {db gb s}} diffusion shared]
lassign [dict get $pair box] x1 y1 x2 y2
gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
gorgebias::make_ports
