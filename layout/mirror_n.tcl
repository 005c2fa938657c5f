set mirror [gorgebias::mirror_cc 0 0 device sg13_hv_nmos w 2 l 2 fingers 1 \
    units {MNS1 1 MNS2 12} \
    nets {MNS1 {sb sb VSS} MNS2 {ms sb VSS}}]
lassign [dict get $mirror box] x1 y1 x2 y2
lassign [gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] a1
gorgebias::tie $mirror VSS [expr {$a1 + 0.39}]
gorgebias::make_ports
