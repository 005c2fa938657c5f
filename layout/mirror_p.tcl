set mirror [gorgebias::mirror_cc 0 0 device sg13_hv_pmos w 12 l 6 fingers 2 \
    units {MP1 1 MP2 1 MP3 2} \
    nets {MP1 {pm1 pg VDD} MP2 {pm2 pg VDD} MP3 {pm3 pg VDD}}]
lassign [dict get $mirror box] x1 y1 x2 y2
set well [gorgebias::ring_nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]]
gorgebias::tie $mirror VDD [expr {$x1 - 0.5 - 0.39}]
lassign $well x1 y1 x2 y2
gorgebias::ring_sub [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
gorgebias::make_ports
