namespace eval gorgebias {
    # rppd head from the body's end to the cell's end, as drawn by the kit generator
    variable rppd_head 0.43
    # centre of a terminal pad from the cell's end
    variable rppd_pad 0.19
    variable rppd_arrays 0
}

# the order of units along the array, as resistor indices.  Equal counts
# take each resistor in turn, mirrored every other round, so that two
# resistors come out as ABBA ABBA.  Unequal counts fill one half with the
# units spread evenly, each unit at its ideal place, and mirror it, with the
# odd units of each resistor in the middle.
proc gorgebias::rppd_order {counts} {
    set resistors [llength $counts]
    if {[llength [lsort -unique $counts]] == 1} {
        set order {}
        for {set round 0} {$round < [lindex $counts 0]} {incr round} {
            set names {}
            for {set index 0} {$index < $resistors} {incr index} {
                lappend names $index
            }
            if {$round % 2} {
                set names [lreverse $names]
            }
            lappend order {*}$names
        }
        return $order
    }

    set half [spread [lmap count $counts {expr {$count / 2}}]]
    set middle {}
    for {set index 0} {$index < $resistors} {incr index} {
        if {[lindex $counts $index] % 2} {
            lappend middle $index
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# rppd units of width by length um in a row starting at x y, with $units
# units for every name in $names or one count for each name, interleaved,
# joined in series on Metal3 and with $dummies dummy units at each end tied
# to the top and bottom edges of the returned box, where the caller's
# substrate ring is placed.  Terminals are labelled NAME1 and NAME2 on
# Metal2 at the box edges.
proc gorgebias::rppd_array {x y width length units names {dummies 1} {device rppd}} {
    variable rppd_head
    variable rppd_pad
    variable rppd_arrays
    check_number "rppd_array: x" $x
    check_number "rppd_array: y" $y
    if {$device ne "rppd"} {
        error "rppd_array: device '$device' is not drawn, only rppd"
    }
    check_least "rppd_array: width" $width 0.5
    check_least "rppd_array: length" $length 0.5
    check_count "rppd_array: dummies" $dummies 0
    if {[llength $names] < 1 || [llength [lsort -unique $names]] != [llength $names]} {
        error "rppd_array: resistor names must be distinct and at least one, not '$names'"
    }
    set count [llength $names]
    if {[llength $units] == 1} {
        set units [lrepeat $count $units]
    }
    if {[llength $units] != $count} {
        error "rppd_array: units needs one count or one for each of $count names, not '$units'"
    }
    foreach number $units {
        check_count "rppd_array: units" $number 1
    }

    set pitch [expr {$width + 1.0}]
    set height [expr {$length + 2 * $rppd_head}]
    set order [rppd_order $units]
    set columns [expr {[llength $order] + 2 * $dummies}]
    set level 1.2
    set bottom [expr {$y - 1.0 - $count * $level - 0.6}]
    set top [expr {$y + $height + 1.0 + $count * $level + 0.6}]

    # units, and dummies tied to the ring.  Instance names carry a count of
    # the calls, because gencell would redraw an instance of the same name.
    incr rppd_arrays
    set low [expr {$y + $rppd_pad}]
    set high [expr {$y + $height - $rppd_pad}]
    set slot {}
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x + $column * $pitch}]
        box values [um $left] [um $y] [um $left] [um $y]
        magic::gencell sg13g2::rppd rppd_${rppd_arrays}_$column w $width l $length nx 1 guard 0 bar 0

        set index [expr {$column - $dummies}]
        if {$index >= 0 && $index < [llength $order]} {
            lappend slot [lindex $order $index]
            continue
        }
        lappend slot dummy
        set cx [expr {$left + $width / 2.0}]
        # the generator's Metal2 pad alone is under the Metal2 area rule
        rect m2 [expr {$cx - 0.18}] [expr {$low - 0.25}] [expr {$cx + 0.18}] [expr {$low + 0.25}]
        rect m2 [expr {$cx - 0.18}] [expr {$high - 0.25}] [expr {$cx + 0.18}] [expr {$high + 0.25}]
        rect m1 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] $low
        rect m1 [expr {$cx - 0.15}] $high [expr {$cx + 0.15}] $top
    }

    # series chain of each resistor: the end pads alternate bottom and top
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $names $index]
        set chain [lindex $units $index]
        set columns_of {}
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $slot $column] eq $index} {
                lappend columns_of $column
            }
        }
        set below [expr {$y - 1.0 - $index * $level}]
        set above [expr {$y + $height + 1.0 + $index * $level}]

        for {set link 0} {$link < $chain - 1} {incr link} {
            set first [lindex $columns_of $link]
            set second [lindex $columns_of [expr {$link + 1}]]
            set x1 [expr {$x + $first * $pitch + $width / 2.0}]
            set x2 [expr {$x + $second * $pitch + $width / 2.0}]
            if {$link % 2 == 0} {
                set pad $low
                set track $below
            } else {
                set pad $high
                set track $above
            }
            foreach cx [list $x1 $x2] {
                rect m2 [expr {$cx - 0.15}] [expr {min($pad, $track)}] [expr {$cx + 0.15}] [expr {max($pad, $track)}]
                via_stack $cx $track 2 3
            }
            rect m3 $x1 [expr {$track - 0.25}] $x2 [expr {$track + 0.25}]
        }

        # terminals: the first unit's top, and the last unit's top where the
        # number of units is even, its bottom where it is odd
        set first [expr {$x + [lindex $columns_of 0] * $pitch + $width / 2.0}]
        set last [expr {$x + [lindex $columns_of end] * $pitch + $width / 2.0}]
        rect m2 [expr {$first - 0.15}] $high [expr {$first + 0.15}] $top
        pin ${name}1 m2 [expr {$first - 0.15}] [expr {$top - 0.5}] [expr {$first + 0.15}] $top
        if {$chain % 2 == 0} {
            rect m2 [expr {$last - 0.15}] $high [expr {$last + 0.15}] $top
            pin ${name}2 m2 [expr {$last - 0.15}] [expr {$top - 0.5}] [expr {$last + 0.15}] $top
        } else {
            rect m2 [expr {$last - 0.15}] $bottom [expr {$last + 0.15}] $low
            pin ${name}2 m2 [expr {$last - 0.15}] $bottom [expr {$last + 0.15}] [expr {$bottom + 0.5}]
        }
    }

    return [list [expr {$x - 0.6}] $bottom [expr {$x + ($columns - 1) * $pitch + $width + 0.6}] $top]
}
