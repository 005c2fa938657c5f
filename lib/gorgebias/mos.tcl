namespace eval gorgebias {
    # rules of the MOS generator, in um on the 5 nm grid.  Magic cuts
    # contacts on a fixed 0.34 um lattice, so a contact area of 0.54 um
    # always holds one cut wherever the row lands, and the diffusion, poly
    # and Metal1 around it are sized from the area, not from the cut.
    variable mos_rules [dict create \
        contact 0.54 \
        contact_to_gate 0.14 \
        active_past_contact 0.14 \
        metal_past_contact 0.06 \
        poly_past_contact 0.07 \
        gate_overhang 0.2 \
        pad_gap 0.3 \
        island_gap 0.42 \
        riser 0.3 \
        via_pad 0.74 \
        track 0.4 \
        track_pitch 0.9 \
        track_gap 1.0 \
        track_overhang 0.2 \
        label 0.6 \
        strap 0.4 \
        strap_pitch 1.0 \
        well_past_active 0.62 \
        dogbone_gap 0.14 \
        least_length 0.5 \
        least_width 0.3 \
    ]

    variable mos_devices [dict create \
        sg13_hv_nmos {gate hvnfet diffusion hvndiff contact hvndc well {} dummy VSS} \
        sg13_hv_pmos {gate hvpfet diffusion hvpdiff contact hvpdc well nwell dummy VDD} \
    ]

    variable mirror_defaults [dict create \
        device sg13_hv_pmos w 12 l 6 fingers 2 units {} nets {} dummies 1 dummy_net {} \
    ]

    variable pair_defaults [dict create \
        device sg13_hv_nmos w 80 l 6 fingers 8 names {} nets {} dummies 1 dummy_net {} \
        diffusion separate \
    ]
}

# options of a primitive over its defaults; an unknown option is refused
proc gorgebias::options {what defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$what: options come in pairs, not '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$what: unknown option '$key', known are [dict keys $defaults]"
        }
        dict set result $key $value
    }
    return $result
}

proc gorgebias::check_mos {what x y parameters} {
    variable mos_rules
    variable mos_devices
    check_grid "$what: x" $x 0.005
    check_grid "$what: y" $y 0.005
    set device [dict get $parameters device]
    if {![dict exists $mos_devices $device]} {
        error "$what: device '$device' is not drawn, only [dict keys $mos_devices]"
    }
    check_number "$what: w" [dict get $parameters w]
    check_least "$what: l" [dict get $parameters l] [dict get $mos_rules least_length]
    # the gate's pad is centred on the gate, so its length keeps to 10 nm
    check_grid "$what: l" [dict get $parameters l] 0.01
    check_count "$what: fingers" [dict get $parameters fingers] 1
    check_count "$what: dummies" [dict get $parameters dummies] 0
    set finger [expr {[dict get $parameters w] / double([dict get $parameters fingers])}]
    set least [dict get $mos_rules least_width]
    if {$finger < $least - 1e-9} {
        error "$what: w per finger must be at least $least um, not $finger"
    }
    check_grid "$what: w per finger" $finger 0.01
    return $finger
}

# drain, gate and source nets of each name
proc gorgebias::check_nets {what names nets} {
    if {[llength $nets] % 2} {
        error "$what: nets must pair each name with {drain gate source}, not '$nets'"
    }
    foreach name $names {
        if {![dict exists $nets $name]} {
            error "$what: no nets for '$name'"
        }
        set terminals [dict get $nets $name]
        if {[llength $terminals] != 3 || "" in $terminals} {
            error "$what: nets of '$name' must be {drain gate source}, not '$terminals'"
        }
    }
    foreach name [dict keys $nets] {
        if {$name ni $names} {
            error "$what: nets given for '$name', which is not drawn"
        }
    }
}

# diffusion nets of a name, drain then source
proc gorgebias::mos_diffusions {nets name} {
    lassign [dict get $nets $name] drain gate source
    return [list $drain $source]
}

# orientation of each finger as {name left right fresh gate}, island by
# island.  The matched fingers of an island form a chain whose neighbours
# face each other with a common net.  A dummy beside them takes the net of
# the strip it joins, gate included, so it carries no current and drops out
# of LVS; a dummy on an island of its own takes the dummy net.
proc gorgebias::mos_orient {islands nets} {
    set fingers {}
    foreach island $islands {
        if {![llength $island]} {
            error "mos_orient: an empty island"
        }
        set first [lsearch -not -exact $island dummy]
        if {$first < 0} {
            set net [lindex [dict get $nets dummy] 0]
            set fresh 1
            foreach name $island {
                lappend fingers [list dummy $net $net $fresh $net]
                set fresh 0
            }
            continue
        }
        set last [expr {[llength $island] - 1 - [lsearch -not -exact [lreverse $island] dummy]}]
        set core [lrange $island $first $last]
        if {"dummy" in $core} {
            error "mos_orient: a dummy inside the island '$island'"
        }
        set trailing [expr {[llength $island] - 1 - $last}]
        set chain [mos_chain $core $nets [expr {$first == 0 && $trailing > 0}]]

        set left [lindex $chain 0 1]
        set right [lindex $chain end 2]
        set island_fingers {}
        for {set index 0} {$index < $first} {incr index} {
            lappend island_fingers [list dummy $left $left 0 $left]
        }
        lappend island_fingers {*}$chain
        for {set index 0} {$index < $trailing} {incr index} {
            lappend island_fingers [list dummy $right $right 0 $right]
        }
        lset island_fingers 0 3 1
        lappend fingers {*}$island_fingers
    }
    return $fingers
}

# a chain of fingers on one diffusion, each facing the next with a net of
# both.  A lone finger puts its source on the left, or on the right where
# only its right end has a dummy beside it.
proc gorgebias::mos_chain {names nets {flip 0}} {
    set chain {}
    foreach name $names next [lrange $names 1 end] {
        lassign [dict get $nets $name] drain gate source
        if {![llength $chain]} {
            set left $source
            set right $drain
            if {$next ne ""} {
                set facing [mos_diffusions $nets $next]
                if {$drain ni $facing && $source ni $facing} {
                    error "mos_orient: $name and $next have no net in common to share a diffusion"
                }
                if {$drain ni $facing} {
                    set left $drain
                    set right $source
                }
            } elseif {$flip} {
                set left $drain
                set right $source
            }
        } else {
            set left [lindex $chain end 2]
            if {$left eq $drain} {
                set right $source
            } elseif {$left eq $source} {
                set right $drain
            } else {
                error "mos_orient: $name cannot share net $left with the finger before it"
            }
        }
        lappend chain [list $name $left $right 0 $gate]
    }
    return $chain
}

# true where two names have a diffusion net in common
proc gorgebias::mos_joinable {nets first second} {
    foreach net [mos_diffusions $nets $first] {
        if {$net in [mos_diffusions $nets $second]} {
            return 1
        }
    }
    return 0
}

# islands of a common-centroid row.  Two matched fingers to an island puts
# every finger between one strip and one gate plus two strips; a row that
# cannot be paired that way, because neighbours share no net or an odd
# finger finds no dummy, gets one finger to an island.  Dummies stand
# alone, except one that pairs with the first finger of an odd row.
proc gorgebias::mirror_islands {order dummies nets} {
    set alone [lrepeat $dummies dummy]
    if {[llength [lsort -unique $order]] == 1} {
        return [concat $alone [list $order] $alone]
    }
    set singles [concat $alone $order $alone]
    set islands {}
    set rest $order
    if {[llength $order] % 2} {
        if {$dummies == 0} {
            return $singles
        }
        set islands [lrange $alone 1 end]
        lappend islands [list dummy [lindex $order 0]]
        set rest [lrange $order 1 end]
    } else {
        set islands $alone
    }
    foreach {first second} $rest {
        if {![mos_joinable $nets $first $second]} {
            return $singles
        }
        lappend islands [list $first $second]
    }
    return [concat $islands $alone]
}

# islands of an interdigitated pair.  Separate diffusions hold two fingers
# of one device each, in the order ABBA ABBA of islands, or one finger each
# where the count is odd.  A shared diffusion is one island that ends in
# dummies on the nets of its end strips.
proc gorgebias::pair_islands {first second fingers dummies shared} {
    set alone [lrepeat $dummies dummy]
    if {$shared} {
        set order {}
        for {set index 0} {$index < $fingers} {incr index} {
            if {$index % 2} {
                lappend order $second $first
            } else {
                lappend order $first $second
            }
        }
        return [list [concat $alone $order $alone]]
    }
    set islands $alone
    if {$fingers % 2} {
        for {set index 0} {$index < $fingers} {incr index} {
            if {$index % 2} {
                lappend islands $second $first
            } else {
                lappend islands $first $second
            }
        }
    } else {
        for {set index 0} {$index < $fingers / 2} {incr index} {
            if {$index % 2} {
                lappend islands [list $second $second] [list $first $first]
            } else {
                lappend islands [list $first $first] [list $second $second]
            }
        }
    }
    return [concat $islands $alone]
}

# SA and SB of every finger, the distances from its gate to the two ends
# of its diffusion island, as {name island sa sb} in row order and um on
# the 5 nm grid.  Strips and gates alternate inside an island.
proc gorgebias::mos_surroundings {fingers strip length} {
    set strip_nm [expr {round($strip * 1000)}]
    set length_nm [expr {round($length * 1000)}]
    set groups {}
    foreach finger $fingers {
        lassign $finger name left right fresh
        if {$fresh || ![llength $groups]} {
            lappend groups {}
        }
        lset groups end [concat [lindex $groups end] [list $name]]
    }
    set records {}
    set island 0
    foreach group $groups {
        set count [llength $group]
        set place 0
        foreach name $group {
            set sa [expr {($place + 1) * $strip_nm + $place * $length_nm}]
            set sb [expr {($count - $place) * $strip_nm + ($count - $place - 1) * $length_nm}]
            lappend records [list $name $island [format %.3f [expr {$sa / 1000.0}]] \
                [format %.3f [expr {$sb / 1000.0}]]]
            incr place
        }
        incr island
    }
    return $records
}

proc gorgebias::um_text {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# every device of a matched set sees the same diffusion around its
# fingers: the same multiset of unordered {SA SB}, scaled to a common
# finger count.  Where the set shares its islands that cannot hold with a
# common centroid, and there every island ends in dummies instead.
proc gorgebias::check_surroundings {what records} {
    set step 0.005
    set pairs [dict create]
    set counts [dict create]
    set islands [dict create]
    set previous 0
    foreach record $records {
        if {[llength $record] != 4} {
            error "$what: placement record '$record' is not {name island sa sb}"
        }
        lassign $record name island sa sb
        check_count "$what: island of $name" $island 0
        if {$island != $previous && $island != $previous + 1} {
            error "$what: island $island of $name follows island $previous"
        }
        set previous $island
        foreach {label value} [list SA $sa SB $sb] {
            check_grid "$what: $label of $name" $value $step
            if {$value <= 0} {
                error "$what: $label of $name must be positive, not $value"
            }
        }
        dict lappend islands $island $name
        if {$name eq "dummy"} {
            continue
        }
        set key [lsort -integer [list [expr {round($sa / $step)}] [expr {round($sb / $step)}]]]
        dict incr counts $name
        if {![dict exists $pairs $name]} {
            dict set pairs $name [dict create]
        }
        dict set pairs $name $key [expr {[dict exists $pairs $name $key] ? [dict get $pairs $name $key] + 1 : 1}]
    }
    set names [dict keys $counts]
    if {[llength $names] < 2} {
        return
    }

    # the first device against each other
    set reference [lindex $names 0]
    set differing ""
    foreach name [lrange $names 1 end] {
        set keys [lsort -unique [concat [dict keys [dict get $pairs $reference]] [dict keys [dict get $pairs $name]]]]
        foreach key $keys {
            set mine [expr {[dict exists $pairs $name $key] ? [dict get $pairs $name $key] : 0}]
            set theirs [expr {[dict exists $pairs $reference $key] ? [dict get $pairs $reference $key] : 0}]
            if {$mine * [dict get $counts $reference] != $theirs * [dict get $counts $name]} {
                set differing $name
                break
            }
        }
        if {$differing ne ""} {
            break
        }
    }
    if {$differing eq ""} {
        return
    }

    # a shared diffusion: every island with a matched finger holds two
    # devices and ends in dummies
    set shared 1
    dict for {island members} $islands {
        set matched [lsearch -all -inline -not -exact $members dummy]
        if {![llength $matched]} {
            continue
        }
        if {[llength [lsort -unique $matched]] < 2 || [lindex $members 0] ne "dummy" || [lindex $members end] ne "dummy"} {
            set shared 0
        }
    }
    if {$shared} {
        return
    }
    error "$what: $differing has SA and SB of [surroundings_text [dict get $pairs $differing]] um,\
        $reference of [surroundings_text [dict get $pairs $reference]] um; the devices of a matched set\
        need the same diffusion around their fingers"
}

proc gorgebias::surroundings_text {pairs} {
    set items {}
    dict for {key count} $pairs {
        lassign $key low high
        lappend items "${count}x {[um_text [expr {$low * 0.005}]] [um_text [expr {$high * 0.005}]]}"
    }
    return [join $items ", "]
}

# a finger narrower than a contacted strip gets a dog-bone diffusion,
# whose wide part keeps its own gap to the gate poly
proc gorgebias::mos_dogbone {finger} {
    variable mos_rules
    dict with mos_rules {}
    return [expr {$finger < $contact + 2 * $active_past_contact - 1e-9}]
}

# width of a contacted diffusion strip between two gates
proc gorgebias::mos_strip {finger} {
    variable mos_rules
    dict with mos_rules {}
    set gap $contact_to_gate
    if {[mos_dogbone $finger]} {
        set gap [expr {$dogbone_gap + $active_past_contact}]
    }
    return [expr {2 * $gap + $contact}]
}

# one row of fingers, lower left corner of the diffusion at x y.  Diffusion
# nets leave on Metal1 risers to Metal2 tracks above the row, gates on poly
# pads and risers to tracks below it.  A net on both is strapped on Metal3
# at the left end.  Dummy fingers tie gate and diffusions to their net.
proc gorgebias::mos_row {x y device finger length fingers} {
    variable mos_rules
    variable mos_devices
    dict with mos_rules {}
    set layers [dict get $mos_devices $device]

    set top [expr {$y + $finger}]
    set contact_low [expr {$y + $active_past_contact}]
    set contact_high [expr {$top - $active_past_contact}]
    if {[mos_dogbone $finger]} {
        set middle [expr {$y + $finger / 2.0}]
        set contact_low [expr {$middle - $contact / 2.0}]
        set contact_high [expr {$middle + $contact / 2.0}]
    }
    set active_low [expr {min($y, $contact_low - $active_past_contact)}]
    set active_high [expr {max($top, $contact_high + $active_past_contact)}]
    set strip [mos_strip $finger]
    set pad [expr {$contact + 2 * $poly_past_contact}]
    set pad_width [expr {max($length, $pad)}]
    set pad_top [expr {$active_low - $pad_gap}]
    set pad_mid [expr {$pad_top - $pad / 2.0}]
    set half_contact [expr {$contact / 2.0}]
    set half_pad [expr {$via_pad / 2.0}]
    set half_metal [expr {$half_contact + $metal_past_contact}]
    set half_riser [expr {$riser / 2.0}]

    # place the fingers, their diffusion strips and islands
    set cursor $x
    set strips {}
    set gates {}
    set islands {}
    set island_left $x
    set index 0
    foreach item $fingers {
        lassign $item name left right fresh gate
        if {$fresh} {
            if {$index > 0} {
                lappend islands [list $island_left [expr {$cursor + $strip}]]
                set cursor [expr {$cursor + $strip + $island_gap}]
                set island_left $cursor
            }
            lappend strips [list $left [expr {$cursor + $strip / 2.0}] $name]
        }
        lappend gates [list $gate [expr {$cursor + $strip + $length / 2.0}] $name]
        set cursor [expr {$cursor + $strip + $length}]
        lappend strips [list $right [expr {$cursor + $strip / 2.0}] $name]
        incr index
    }
    set row_end [expr {$cursor + $strip}]
    lappend islands [list $island_left $row_end]
    foreach island $islands {
        lassign $island left right
        rect [dict get $layers diffusion] $left $y $right $top
    }
    if {$active_low < $y} {
        set half_bone [expr {$contact / 2.0 + $active_past_contact}]
        foreach item $strips {
            set centre [lindex $item 1]
            rect [dict get $layers diffusion] [expr {$centre - $half_bone}] $active_low \
                [expr {$centre + $half_bone}] $active_high
        }
    }
    set well [dict get $layers well]
    if {$well ne ""} {
        rect $well [expr {$x - $well_past_active}] [expr {$active_low - $well_past_active}] \
            [expr {$row_end + $well_past_active}] [expr {$active_high + $well_past_active}]
    }

    # tracks: diffusion nets above, gate nets below, in order of appearance
    set above {}
    foreach item $strips {
        set net [lindex $item 0]
        if {$net ni $above} {
            lappend above $net
        }
    }
    set below {}
    foreach item $gates {
        lassign $item net gate_x name
        if {$name ne "dummy" && $net ni $below} {
            lappend below $net
        }
    }
    set straps {}
    foreach net $below {
        if {$net in $above} {
            lappend straps $net
        }
    }
    set track_y [dict create]
    set level [expr {$active_high + $gate_overhang + $track_gap}]
    foreach net $above {
        dict set track_y [list $net above] $level
        set level [expr {$level + $track_pitch}]
    }
    set ceiling [expr {$level - $track_pitch + $half_pad}]
    set level [expr {$pad_top - $pad - $track_gap}]
    foreach net $below {
        dict set track_y [list $net below] $level
        set level [expr {$level - $track_pitch}]
    }
    set floor [expr {[llength $below] ? $level + $track_pitch - $half_pad : $pad_top - $pad}]

    # strips: contact, Metal1 and a riser to the net's track
    foreach item $strips {
        lassign $item net centre name
        rect [dict get $layers contact] [expr {$centre - $half_contact}] $contact_low \
            [expr {$centre + $half_contact}] $contact_high
        set metal_top [expr {$contact_high + $metal_past_contact}]
        set metal_bottom [expr {$contact_low - $metal_past_contact}]
        rect m1 [expr {$centre - $half_metal}] $metal_bottom [expr {$centre + $half_metal}] $metal_top
        set level [dict get $track_y [list $net above]]
        rect m1 [expr {$centre - $half_riser}] $metal_top [expr {$centre + $half_riser}] $level
        via_stack $centre $level 1 2
    }

    # gates: poly past the diffusion, a contacted pad below it, and a riser
    foreach item $gates {
        lassign $item net centre name
        set left [expr {$centre - $length / 2.0}]
        set right [expr {$centre + $length / 2.0}]
        rect [dict get $layers gate] $left $y $right $top
        rect poly $left $top $right [expr {$top + $gate_overhang}]
        rect poly $left $pad_top $right $y
        rect poly [expr {$centre - $pad_width / 2.0}] [expr {$pad_top - $pad}] [expr {$centre + $pad_width / 2.0}] $pad_top
        rect pc [expr {$centre - $half_contact}] [expr {$pad_mid - $half_contact}] \
            [expr {$centre + $half_contact}] [expr {$pad_mid + $half_contact}]
        rect m1 [expr {$centre - $half_metal}] [expr {$pad_mid - $half_metal}] \
            [expr {$centre + $half_metal}] [expr {$pad_mid + $half_metal}]
        if {$name eq "dummy"} {
            # a dummy's gate joins its own strips on the pad's level
            set left_strip [expr {$centre - $length / 2.0 - $strip / 2.0}]
            set right_strip [expr {$centre + $length / 2.0 + $strip / 2.0}]
            foreach strip_x [list $left_strip $right_strip] {
                rect m1 [expr {$strip_x - $half_riser}] [expr {$pad_mid - $half_metal}] \
                    [expr {$strip_x + $half_riser}] $contact_low
            }
            rect m1 [expr {$left_strip - $half_riser}] [expr {$pad_mid - $half_metal}] \
                [expr {$right_strip + $half_riser}] [expr {$pad_mid + $half_metal}]
        } else {
            set level [dict get $track_y [list $net below]]
            rect m1 [expr {$centre - $half_riser}] $level [expr {$centre + $half_riser}] $pad_mid
            via_stack $centre $level 1 2
        }
    }

    # straps at the left end, then the tracks and their labels
    set start [expr {$x - $strap_pitch * ([llength $straps] + 1)}]
    set index 0
    foreach net $straps {
        set strap_x [expr {$x - $strap_pitch * ($index + 1)}]
        set high [dict get $track_y [list $net above]]
        set low [dict get $track_y [list $net below]]
        via_stack $strap_x $high 2 3
        via_stack $strap_x $low 2 3
        rect m3 [expr {$strap_x - $strap / 2.0}] $low [expr {$strap_x + $strap / 2.0}] $high
        incr index
    }
    set tracks [dict create]
    set half_track [expr {$track / 2.0}]
    foreach key [dict keys $track_y] {
        lassign $key net side
        set level [dict get $track_y $key]
        set end [expr {$row_end + $track_overhang}]
        rect m2 $start [expr {$level - $half_track}] $end [expr {$level + $half_track}]
        if {![dict exists $tracks $net]} {
            pin $net m2 $start [expr {$level - $half_track}] [expr {$start + $label}] [expr {$level + $half_track}]
        }
        dict lappend tracks $net [list $side $level $start $end]
    }

    set low [expr {min($floor, $active_low - $well_past_active)}]
    set high [expr {max($ceiling, $active_high + $well_past_active)}]
    set left [expr {min($start - $half_pad, $x - $well_past_active)}]
    set right [expr {$row_end + $well_past_active}]
    return [dict create box [list $left $low $right $high] tracks $tracks fingers $fingers]
}

# finger order of a common-centroid row: each name's fingers split evenly
# between two mirrored halves, in runs of two so that neighbours share a
# diffusion, with the names' odd fingers side by side at the inner end
proc gorgebias::centroid_order {names counts} {
    set chunks {}
    set odd {}
    foreach name $names count $counts {
        set half [expr {$count / 2}]
        set pieces {}
        for {set done 0} {$done + 1 < $half} {incr done 2} {
            lappend pieces [list $name $name]
        }
        if {$half % 2} {
            lappend odd $name
        }
        lappend chunks $pieces
    }

    # spread the runs of two, each at its ideal place
    set next [lrepeat [llength $names] 0]
    set half_order {}
    foreach index [spread [lmap pieces $chunks {llength $pieces}]] {
        lappend half_order {*}[lindex $chunks $index [lindex $next $index]]
        lset next $index [expr {[lindex $next $index] + 1}]
    }

    lappend half_order {*}$odd

    set middle {}
    foreach name $names count $counts {
        if {$count % 2} {
            lappend middle $name
        }
    }
    return [concat $half_order $middle [lreverse $half_order]]
}

# the row of the given islands, refused where a matched set would see
# unequal diffusion around its fingers
proc gorgebias::mos_draw {what x y parameters finger islands nets} {
    variable mos_devices
    set device [dict get $parameters device]
    set net [dict get $parameters dummy_net]
    if {$net eq ""} {
        set net [dict get $mos_devices $device dummy]
    }
    dict set nets dummy [list $net $net $net]
    set fingers [mos_orient $islands $nets]
    set length [dict get $parameters l]
    set surroundings [mos_surroundings $fingers [mos_strip $finger] $length]
    check_surroundings $what $surroundings
    set row [mos_row $x $y $device $finger $length $fingers]
    dict set row surroundings $surroundings
    return $row
}

# common-centroid row of MOS units.  units pairs each name with its count
# of units, nets each name with {drain gate source}; w and l are one unit's,
# which has $fingers fingers.  A single name draws a single transistor.
proc gorgebias::mirror_cc {x y args} {
    variable mirror_defaults
    set what mirror_cc
    set parameters [options $what $mirror_defaults $args]
    set finger [check_mos $what $x $y $parameters]
    set units [dict get $parameters units]
    if {[llength $units] == 0 || [llength $units] % 2} {
        error "$what: units must pair each name with a count, not '$units'"
    }
    set names [dict keys $units]
    if {[llength $names] * 2 != [llength $units] || "dummy" in $names} {
        error "$what: unit names must be distinct and not 'dummy', not '$units'"
    }
    set counts {}
    foreach name $names {
        set count [dict get $units $name]
        check_count "$what: units of $name" $count 1
        lappend counts [expr {$count * [dict get $parameters fingers]}]
    }
    set nets [dict get $parameters nets]
    check_nets $what $names $nets
    set islands [mirror_islands [centroid_order $names $counts] [dict get $parameters dummies] $nets]
    return [mos_draw $what $x $y $parameters $finger $islands $nets]
}

# interdigitated pair, ABBA ABBA from the left, each of the two names with
# $fingers fingers of w / fingers.  A shared diffusion needs a common
# source; separate diffusions never join the two devices.
proc gorgebias::pair_id {x y args} {
    variable pair_defaults
    set what pair_id
    set parameters [options $what $pair_defaults $args]
    set finger [check_mos $what $x $y $parameters]
    set names [dict get $parameters names]
    if {[llength $names] != 2 || [lindex $names 0] eq [lindex $names 1] || "dummy" in $names} {
        error "$what: names must be two different names, not '$names'"
    }
    set nets [dict get $parameters nets]
    check_nets $what $names $nets
    lassign $names first second
    set diffusion [dict get $parameters diffusion]
    set first_source [lindex [dict get $nets $first] 2]
    set second_source [lindex [dict get $nets $second] 2]
    if {$diffusion eq "shared"} {
        if {$first_source ne $second_source} {
            error "$what: a shared diffusion needs a common source, not '$first_source' and '$second_source'"
        }
        if {[dict get $parameters dummy_net] ne ""} {
            error "$what: the dummies of a shared diffusion sit on the nets of its end strips, so it takes no dummy_net"
        }
        set shared 1
    } elseif {$diffusion eq "separate"} {
        set shared 0
    } else {
        error "$what: diffusion must be shared or separate, not '$diffusion'"
    }
    set islands [pair_islands $first $second [dict get $parameters fingers] [dict get $parameters dummies] $shared]
    return [mos_draw $what $x $y $parameters $finger $islands $nets]
}

# a track of a drawn row carried on Metal2 to x, and down to Metal1 there,
# where a ring or a wire of the caller takes it
proc gorgebias::tie {row net x {side above}} {
    variable mos_rules
    set half_track [expr {[dict get $mos_rules track] / 2.0}]
    set tracks [dict get $row tracks]
    if {![dict exists $tracks $net]} {
        error "tie: the row has no track '$net'"
    }
    foreach track [dict get $tracks $net] {
        lassign $track track_side level x1 x2
        if {$track_side ne $side} {
            continue
        }
        rect m2 [expr {min($x, $x1)}] [expr {$level - $half_track}] [expr {max($x, $x2)}] [expr {$level + $half_track}]
        via_stack $x $level 1 2
        return $level
    }
    error "tie: the row has no track '$net' $side it"
}

# single transistors stacked upwards from x y, each a mirror_cc of one name
# with one finger and no dummies; devices holds {name w l {drain gate source}}
# for each.  Returns the rows and the box around them.
proc gorgebias::mos_column {x y device devices {spacing 6.0}} {
    check_number "mos_column: spacing" $spacing
    if {![llength $devices] || [llength $devices] % 4} {
        error "mos_column: devices must give name, w, l and nets for each, not '$devices'"
    }
    set rows {}
    foreach {name w l nets} $devices {
        set row [mirror_cc $x $y device $device w $w l $l fingers 1 dummies 0 \
            units [list $name 1] nets [list $name $nets]]
        lappend rows $row
        set y [expr {[lindex [dict get $row box] 3] + $spacing}]
    }
    set boxes [lmap row $rows {dict get $row box}]
    set box [list [tcl::mathfunc::min {*}[lmap item $boxes {lindex $item 0}]] [lindex $boxes 0 1] \
        [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 2}]] [lindex $boxes end 3]]
    return [dict create rows $rows box $box]
}
