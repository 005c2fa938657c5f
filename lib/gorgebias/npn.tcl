namespace eval gorgebias {
    # pitch at which the kit cell's own p+ rings coincide
    variable npn_pitch_x 5.8
    variable npn_pitch_y 6.21
    # Metal3 tracks from a cell centre, and Metal4 bus columns from the
    # outer cells' centres (side) and the middle cell's (middle)
    variable npn_track {C 1.7 B -1.7 E 0.0}
    variable npn_side {C 4.6 B 5.6 E 6.6}
    variable npn_middle {C -1.0 E 0.0 B 1.0}
    variable npn_below 4.0
    variable npn_above 5.0
}

# the Metal4 columns of an array drawn at x y, as {terminal group x bottom
# top}: the ring group's on both sides, the centre group's over the middle
proc gorgebias::npn_columns {x y {centre 1} {ring 2}} {
    variable npn_pitch_x
    variable npn_pitch_y
    variable npn_track
    variable npn_side
    variable npn_middle
    variable npn_below
    variable npn_above
    set xmid [expr {$x + $npn_pitch_x}]
    set xright [expr {$x + 2 * $npn_pitch_x}]
    set top [expr {$y + 2 * $npn_pitch_y + $npn_above}]
    set columns {}
    foreach terminal {C B E} {
        set offset [dict get $npn_side $terminal]
        set bottom [expr {$y - $npn_below}]
        lappend columns [list $terminal $ring [expr {$x - $offset}] $bottom $top]
        lappend columns [list $terminal $ring [expr {$xright + $offset}] $bottom $top]
        set bottom [expr {$y + $npn_pitch_y + [dict get $npn_track $terminal] - 0.3}]
        lappend columns [list $terminal $centre [expr {$xmid + [dict get $npn_middle $terminal]}] $bottom $top]
    }
    return $columns
}

# 3x3 common-centroid npn13G2 array with its lower-left cell centred on x y.
# The centre unit is group $centre, the eight ring units group $ring, and
# each group brings its C, B and E out on Metal4 above the array.
proc gorgebias::npn_array {x y {rows 3} {columns 3} {centre 1} {ring 2} {device npn13G2}} {
    variable npn_pitch_x
    variable npn_pitch_y
    variable npn_track
    variable npn_below
    variable npn_above
    check_number "npn_array: x" $x
    check_number "npn_array: y" $y
    # the routing below follows the terminals of the kit's npn13G2 cell
    if {$device ne "npn13G2"} {
        error "npn_array: device '$device' is not drawn, only npn13G2"
    }
    if {$rows != 3 || $columns != 3} {
        error "npn_array: only a 3x3 array is drawn, not ${rows}x$columns"
    }
    if {$centre eq $ring || $centre eq "" || $ring eq ""} {
        error "npn_array: the centre and ring groups need two different names, not '$centre' and '$ring'"
    }
    kit_cells

    set px $npn_pitch_x
    set py $npn_pitch_y
    set xmid [expr {$x + $px}]
    set xright [expr {$x + 2 * $px}]
    set ytop [expr {$y + 2 * $py}]

    foreach terminal {C B E} {
        set track($terminal) [dict get $npn_track $terminal]
    }
    foreach column [npn_columns $x $y $centre $ring] {
        lassign $column terminal group cx
        if {$group eq $centre} {
            set middle($terminal) $cx
        } elseif {$cx < $x} {
            set left($terminal) $cx
        } else {
            set right($terminal) $cx
        }
    }

    set bottom [expr {$y - $npn_below}]
    set top [expr {$ytop + $npn_above}]

    for {set row 0} {$row < 3} {incr row} {
        set cy [expr {$y + $row * $py}]
        for {set column 0} {$column < 3} {incr column} {
            set cx [expr {$x + $column * $px}]
            place npn13G2 $cx $cy

            # collector and base strips widened towards their tracks
            rect m1 [expr {$cx - 0.925}] [expr {$cy + 1.01}] [expr {$cx + 0.925}] [expr {$cy + 2.0}]
            rect m1 [expr {$cx - 0.975}] [expr {$cy - 2.0}] [expr {$cx + 0.975}] [expr {$cy - 1.02}]
            via_stack $cx [expr {$cy + $track(C)}] 1 3
            via_stack $cx [expr {$cy + $track(B)}] 1 3
            via_stack $cx [expr {$cy + $track(E)}] 2 3
        }

        foreach terminal {C B E} {
            set ty [expr {$cy + $track($terminal)}]
            set y1 [expr {$ty - 0.25}]
            set y2 [expr {$ty + 0.25}]
            set west [expr {$left(E) - 0.4}]
            set east [expr {$right(E) + 0.4}]
            if {$row != 1} {
                rect m3 $west $y1 $east $y2
                via_stack $left($terminal) $ty 3 4
                via_stack $right($terminal) $ty 3 4
            } else {
                rect m3 $west $y1 [expr {$x + 1.5}] $y2
                rect m3 [expr {$xright - 1.5}] $y1 $east $y2
                rect m3 [expr {$xmid - 1.5}] $y1 [expr {$xmid + 1.5}] $y2
                via_stack $left($terminal) $ty 3 4
                via_stack $right($terminal) $ty 3 4
                via_stack $middle($terminal) $ty 3 4
            }
        }
    }

    foreach terminal {C B E} {
        foreach column [list $left($terminal) $right($terminal)] {
            rect m4 [expr {$column - 0.25}] $bottom [expr {$column + 0.25}] $top
        }
        set ty [expr {$y + $py + $track($terminal)}]
        rect m4 [expr {$middle($terminal) - 0.25}] [expr {$ty - 0.3}] [expr {$middle($terminal) + 0.25}] $top
        pin $terminal$ring m4 [expr {$left($terminal) - 0.25}] [expr {$top - 0.5}] [expr {$left($terminal) + 0.25}] $top
        pin $terminal$centre m4 [expr {$middle($terminal) - 0.25}] [expr {$top - 0.5}] [expr {$middle($terminal) + 0.25}] $top
    }

    return [list [expr {$left(E) - 0.4}] [expr {$y - 3.35}] [expr {$right(E) + 0.4}] $top]
}
