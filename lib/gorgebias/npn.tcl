namespace eval gorgebias {
    # pitch at which the kit cell's own p+ rings coincide
    variable npn_pitch_x 5.8
    variable npn_pitch_y 6.21
}

# 3x3 common-centroid npn13G2 array with its lower-left cell centred on x y.
# The centre unit is group $centre, the eight ring units group $ring, and
# each group brings its C, B and E out on Metal4 above the array.
proc gorgebias::npn_array {x y {rows 3} {columns 3} {centre 1} {ring 2} {device npn13G2}} {
    variable npn_pitch_x
    variable npn_pitch_y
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

    # offsets of the C, B and E tracks from a cell centre
    set track(C) 1.7
    set track(B) -1.7
    set track(E) 0.0

    # bus columns: ring group on both sides, centre group over the middle column
    set left(C) [expr {$x - 4.6}]
    set left(B) [expr {$x - 5.6}]
    set left(E) [expr {$x - 6.6}]
    set right(C) [expr {$xright + 4.6}]
    set right(B) [expr {$xright + 5.6}]
    set right(E) [expr {$xright + 6.6}]
    set middle(C) [expr {$xmid - 1.0}]
    set middle(E) $xmid
    set middle(B) [expr {$xmid + 1.0}]

    set bottom [expr {$y - 4.0}]
    set top [expr {$ytop + 5.0}]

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
