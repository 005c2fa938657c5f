set pair [gorgebias::pair_id 0 0 device sg13_hv_nmos w 80 l 6 fingers 8 \
    names {MN1 MN2} nets {MN1 {ng ng va} MN2 {n2 ng vb}} diffusion separate]
lassign [dict get $pair box] x1 y1 x2 y2
lassign [gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] a1
gorgebias::tie $pair VSS [expr {$a1 + 0.39}]
gorgebias::make_ports
