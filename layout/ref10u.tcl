namespace eval ref10u {
    # ring is the width of every substrate and n-well ring, and a ring
    # joins its bus on a drop ring_drop from its outer corner
    variable plan [dict create \
        ring 0.78 \
        ring_drop 1.0 \
        via_pad 0.74 \
        resistor_exit 1.0 \
        resistor_band 3.0 \
        group_gap 2.0 \
        row_gap 1.0 \
        ring_margin 1.0 \
        well_margin 0.5 \
        column_gap 2.0 \
        band_gap 2.0 \
        band_tracks 10 \
        npn_gap 1.0 \
    ]
}

# a row drawn with its box's lower left corner at x y; call takes x y
# first and returns a dict with the box
proc ref10u::row_at {x y call} {
    set command [lindex $call 0]
    set options [lrange $call 1 end]
    set box [dict get [gorgebias::trial [list $command 0 0 {*}$options]] box]
    lassign $box x1 y1
    return [$command [expr {$x - $x1}] [expr {$y - $y1}] {*}$options]
}

# rows stacked upwards, left edges at x
proc ref10u::stack {x y calls} {
    variable plan
    set rows {}
    foreach call $calls {
        set row [row_at $x $y $call]
        lappend rows $row
        set y [expr {[lindex [dict get $row box] 3] + [dict get $plan row_gap]}]
    }
    return $rows
}

proc ref10u::bounds {boxes} {
    return [list \
        [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]] \
        [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]] \
        [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]] \
        [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]]
}

proc ref10u::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# every net of each row but its supply leaves on a drop right of x
proc ref10u::exits {rows supply x} {
    foreach row $rows {
        set nets [lsearch -all -inline -not -exact [dict keys [dict get $row tracks]] $supply]
        set x [gorgebias::route_exits $row $nets $x]
    }
    return $x
}

proc ref10u::tie_rows {rows net x} {
    foreach row $rows {
        if {[dict exists $row tracks $net]} {
            gorgebias::tie $row $net $x
        }
    }
}

# a group of columns side by side in a substrate ring with its lower left
# corner at x y, each column a stack of NMOS rows (n) or of PMOS rows in an
# n-well ring (p), with a drop for each net right of it.  The first NMOS
# column ties its VSS tracks to the ring, any other takes VSS on drops.
# Returns the ring's outer box.
proc ref10u::group {x y columns} {
    variable plan
    set margin [dict get $plan ring_margin]
    set ring [dict get $plan ring]
    set drop [dict get $plan ring_drop]
    set left [expr {$x + $ring + $margin}]
    set bottom [expr {$y + $ring + $margin}]
    set exit_margin [dict get $gorgebias::route_rules exit_margin]
    set pitch [dict get $gorgebias::route_rules pitch]
    set boxes {}
    set tied {}

    foreach {type calls} $columns {
        if {$type eq "n"} {
            set rows [stack $left $bottom $calls]
            set box [bounds [lmap row $rows {dict get $row box}]]
            set supply ""
            if {![llength $boxes]} {
                set tied $rows
                set supply VSS
            }
        } elseif {$type eq "p"} {
            set well_margin [dict get $plan well_margin]
            set offset [expr {$gorgebias::well_past_tap + $ring + $well_margin}]
            set rows [stack [expr {$left + $offset}] [expr {$bottom + $offset}] $calls]
            set inner [grow [bounds [lmap row $rows {dict get $row box}]] $well_margin]
            set box [gorgebias::ring_nwell {*}$inner $ring]
            tie_rows $rows VDD [expr {[lindex $inner 0] - $ring / 2.0}]
            gorgebias::route_point VDD [gorgebias::route_next [expr {[lindex $box 0] + $drop}]] \
                [expr {[lindex $inner 1] - $ring / 2.0}] 1
            set supply VDD
        } else {
            error "group: a column is n or p, not '$type'"
        }
        lappend boxes $box
        set last [exits $rows $supply [expr {[lindex $box 2] + $exit_margin}]]
        set exits_right [expr {$last - $pitch + [dict get $plan via_pad] / 2.0}]
        lappend boxes [list [lindex $box 0] [lindex $box 1] $exits_right [lindex $box 3]]
        set left [expr {[lindex [bounds $boxes] 2] + [dict get $plan column_gap]}]
    }

    lassign [bounds $boxes] x1 y1 x2 y2
    set outer [gorgebias::ring_sub [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}] $ring]
    tie_rows $tied VSS [expr {$x1 - $margin - $ring / 2.0}]
    gorgebias::route_point VSS [gorgebias::route_next [expr {[lindex $outer 0] + $drop}]] \
        [expr {[lindex $outer 1] + $ring / 2.0}] 1
    return $outer
}

# Q1 and Q2 as the centres and rings of four 3x3 arrays in a 2x2 block.
# Each upper array sits three cell pitches above the lower one, so the kit
# cells' rings coincide and the side columns run on; the centre columns are
# bridged.  The lower arrays' columns leave on drops below the block.
proc ref10u::npn_block {x y} {
    variable plan
    set margin [dict get $plan ring_margin]
    set py $gorgebias::npn_pitch_y
    lassign [gorgebias::trial {gorgebias::npn_array 0 0}] b1 b2 b3 b4
    set dx [expr {$b3 - $b1 + [dict get $plan npn_gap]}]
    set dy [expr {3 * $py}]
    set ring [dict get $plan ring]
    set x0 [expr {$x + $ring + $margin - $b1}]
    set y0 [expr {$y + $ring + $margin - $b2}]

    set nets {C,1 va B,1 va E,1 VSS C,2 vb B,2 vb E,2 ve}
    while {1} {
        set columns [concat [gorgebias::npn_columns $x0 $y0] [gorgebias::npn_columns [expr {$x0 + $dx}] $y0]]
        set free 1
        foreach column $columns {
            set free [expr {$free && [gorgebias::route_free [lindex $column 2]]}]
        }
        if {$free} {
            break
        }
        set x0 [expr {$x0 + 0.05}]
    }

    foreach column [list $x0 [expr {$x0 + $dx}]] {
        gorgebias::npn_array $column $y0
        gorgebias::npn_array $column [expr {$y0 + $dy}]
    }
    foreach column $columns {
        lassign $column terminal group cx bottom top
        set net [dict get $nets $terminal,$group]
        if {$group == 1} {
            gorgebias::rect m4 [expr {$cx - 0.25}] [expr {$top - 0.5}] [expr {$cx + 0.25}] [expr {$bottom + $dy + 0.3}]
            gorgebias::route_point $net $cx [expr {$bottom + 0.3}]
        } else {
            gorgebias::route_point $net $cx [expr {$bottom + 0.25}]
        }
    }
    gorgebias::relabel {C1 va B1 va E1 VSS C2 vb B2 vb E2 ve}

    set x1 [expr {$x0 + $b1}]
    set y1 [expr {$y0 + $b2}]
    set x2 [expr {$x0 + $dx + $b3}]
    set y2 [expr {$y0 + $dy + $b4}]
    set outer [gorgebias::ring_sub [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}] $ring]
    gorgebias::route_point VSS [gorgebias::route_next [expr {[lindex $outer 0] + [dict get $plan ring_drop]}]] \
        [expr {[lindex $outer 1] + $ring / 2.0}] 1
    return $outer
}

# R1, R2A and R2B interleaved in one rppd array in a substrate ring.  The
# end of each resistor at VSS joins the ring above it; the other end leaves
# on a drop above the ring.
proc ref10u::resistors {x y} {
    variable plan
    set box [gorgebias::rppd_array $x $y 1 10.9 {10 100 80} {R1 R2A R2B} 1]
    set ring [gorgebias::ring_sub {*}$box [dict get $plan ring]]
    set inner_top [lindex $box 3]
    set ring_top [lindex $ring 3]
    set middle [expr {($inner_top + $ring_top) / 2.0}]
    set exit [expr {$ring_top + [dict get $plan resistor_exit]}]
    set nets {R11 ve R12 VSS R2A1 va R2A2 VSS R2B1 vb R2B2 VSS}
    foreach terminal $gorgebias::terminals {
        lassign $terminal name x1 y1 x2
        if {![dict exists $nets $name]} {
            continue
        }
        set cx [expr {($x1 + $x2) / 2.0}]
        set net [dict get $nets $name]
        if {$net eq "VSS"} {
            gorgebias::rect m2 [expr {$cx - 0.15}] $inner_top [expr {$cx + 0.15}] $middle
            gorgebias::via_stack $cx $middle 1 2
        } else {
            gorgebias::rect m2 [expr {$cx - 0.15}] $inner_top [expr {$cx + 0.15}] $exit
            gorgebias::route_point $net $cx $exit 2
        }
    }
    gorgebias::relabel $nets
    gorgebias::route_point VSS [expr {[lindex $ring 0] + [dict get $plan ring] / 2.0}] $middle 1
    return $ring
}

# ports on the band's left end, so that IOUT, with one drop, has a bus too
proc ref10u::ports {x y} {
    set points {}
    foreach net {VDD VSS EN IOUT} {
        set x [gorgebias::route_next $x]
        gorgebias::route_point $net $x $y
        lappend points $net
        set x [expr {$x + [dict get $gorgebias::route_rules pitch]}]
    }
    return $points
}

set device_n sg13_hv_nmos
set device_p sg13_hv_pmos
gorgebias::route_reset

# resistors, the band above them, and the groups above the band
set ring [ref10u::resistors 0 0]
lassign $ring left bottom
set band [expr {[lindex $ring 3] + [dict get $ref10u::plan resistor_band]}]
set tracks [dict get $ref10u::plan band_tracks]
set floor [expr {$band + ($tracks - 1) * [dict get $gorgebias::route_rules bus_pitch] + [dict get $ref10u::plan band_gap]}]
set x $left
set ports [ref10u::ports [expr {$left + [dict get $ref10u::plan ring_drop]}] $band]

set box [ref10u::npn_block $x $floor]
set x [expr {[lindex $box 2] + [dict get $ref10u::plan group_gap]}]

set box [ref10u::group $x $floor [list n [list \
    [list gorgebias::pair_id device $device_n w 80 l 6 fingers 8 names {MN1 MN2} \
        nets {MN1 {ng ng va} MN2 {n2 ng vb}} diffusion separate] \
    [list gorgebias::mirror_cc device $device_n w 20 l 1 fingers 2 dummies 0 \
        units {MN2C 1} nets {MN2C {pg nc n2}}] \
]]]
set x [expr {[lindex $box 2] + [dict get $ref10u::plan group_gap]}]

set box [ref10u::group $x $floor [list p [list \
    [list gorgebias::mirror_cc device $device_p w 12 l 6 fingers 2 \
        units {MP1 1 MP2 1 MP3 2} nets {MP1 {pm1 pg VDD} MP2 {pm2 pg VDD} MP3 {pm3 pg VDD}}] \
    [list gorgebias::mirror_cc device $device_p w 10 l 1 fingers 1 \
        units {MP1C 1 MP2C 1 MP3C 2} nets {MP1C {ng pc pm1} MP2C {pg pc pm2} MP3C {IOUT pc pm3}}] \
    [list gorgebias::mirror_cc device $device_p w 2.4 l 6 fingers 1 dummies 0 \
        units {MP4 1} nets {MP4 {nc pg VDD}}] \
    [list gorgebias::mirror_cc device $device_p w 1 l 15 fingers 1 dummies 0 \
        units {MPB 1} nets {MPB {pc pc VDD}}] \
]]]
set x [expr {[lindex $box 2] + [dict get $ref10u::plan group_gap]}]

set box [ref10u::group $x $floor [list n [list \
    [list gorgebias::mirror_cc device $device_n w 2 l 2 fingers 1 \
        units {MNS1 1 MNS2 12} nets {MNS1 {sb sb VSS} MNS2 {ms sb VSS}}] \
    [list gorgebias::mirror_cc device $device_n w 10 l 1 fingers 1 \
        units {MNA 1 MN5 1} nets {MNA {nx nx VSS} MN5 {pc nx VSS}}] \
    [list gorgebias::mirror_cc device $device_n w 1 l 10 fingers 1 dummies 0 \
        units {MNB 1} nets {MNB {nc nc nx}}] \
    [list gorgebias::mirror_cc device $device_n w 0.5 l 4 fingers 1 dummies 0 \
        units {MNS4 1} nets {MNS4 {su ng VSS}}] \
    [list gorgebias::mirror_cc device $device_n w 2 l 0.5 fingers 1 dummies 0 \
        units {MNS3 1} nets {MNS3 {pg su ms}}] \
    [list gorgebias::mirror_cc device $device_n w 1 l 0.5 fingers 1 dummies 0 \
        units {MNI 1 MND1 1} nets {MNI {enb EN VSS} MND1 {ng enb VSS}}] \
] p [list \
    [list gorgebias::mirror_cc device $device_p w 0.3 l 60 fingers 1 dummies 0 \
        units {MPS2 1} nets {MPS2 {su enb VDD}}] \
    [list gorgebias::mirror_cc device $device_p w 0.3 l 30 fingers 1 dummies 0 \
        units {MPS1 1} nets {MPS1 {sb enb VDD}}] \
    [list gorgebias::mirror_cc device $device_p w 1 l 0.5 fingers 1 dummies 0 \
        units {MPI 1 MPD1 1} nets {MPI {enb EN VDD} MPD1 {pg EN VDD}}] \
]]]

# buses, and the ports on their left ends
set buses [gorgebias::route_buses $band $tracks]
set gorgebias::terminals {}
foreach bus $buses {
    lassign $bus net level x1
    if {$net in $ports} {
        gorgebias::pin $net m5 [expr {$x1 - 0.2}] [expr {$level - 0.2}] [expr {$x1 + 0.4}] [expr {$level + 0.2}]
    }
}
gorgebias::make_ports {VDD VSS EN IOUT}
