namespace eval gorgebias {
    # wiring above the primitives, which draw nothing on Metal5 and Metal4
    # only inside an npn array: drops run vertically on Metal4, one x for
    # each, and buses horizontally on Metal5 in a band
    variable route_rules [dict create \
        pitch 1.0 \
        wire 0.4 \
        bus_pitch 1.0 \
        bus_gap 1.0 \
        exit_margin 0.6 \
    ]
    variable route_points {}
}

proc gorgebias::route_reset {} {
    variable route_points
    set route_points {}
}

# true where a drop at x keeps a pitch from every drop placed so far
proc gorgebias::route_free {x} {
    variable route_rules
    variable route_points
    set pitch [dict get $route_rules pitch]
    foreach point $route_points {
        if {abs([lindex $point 1] - $x) < $pitch - 1e-6} {
            return 0
        }
    }
    return 1
}

# the first x on the 5 nm grid at or right of x where a drop is free
proc gorgebias::route_next {x} {
    set x [expr {round($x * 200) / 200.0}]
    while {![route_free $x]} {
        set x [expr {$x + 0.05}]
    }
    return $x
}

# a point of a net at x y on Metal$level, carried up to Metal4
proc gorgebias::route_point {net x y {level 4}} {
    variable route_points
    check_number "route_point: x" $x
    check_number "route_point: y" $y
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "route_point: '$net' is no net name"
    }
    if {![string is integer -strict $level] || $level < 1 || $level > 4} {
        error "route_point: level must be 1 to 4, not '$level'"
    }
    if {![route_free $x]} {
        error "route_point: $net at x $x is closer than a pitch to another drop"
    }
    if {$level < 4} {
        via_stack $x $y $level 4
    }
    lappend route_points [list $net $x $y]
    return $x
}

# each net's track of a drawn row carried right to a drop of its own,
# starting at x; returns the x after the last drop
proc gorgebias::route_exits {row nets x} {
    variable route_rules
    set half [expr {[dict get $route_rules wire] / 2.0}]
    set tracks [dict get $row tracks]
    foreach net $nets {
        if {![dict exists $tracks $net]} {
            error "route_exits: the row has no track '$net'"
        }
        lassign [lindex [dict get $tracks $net] 0] side level start end
        set x [route_next $x]
        rect m2 $end [expr {$level - $half}] $x [expr {$level + $half}]
        route_point $net $x $level 2
        set x [expr {$x + [dict get $route_rules pitch]}]
    }
    return $x
}

# tracks of the band for the nets' spans, lowest first, each span on the
# lowest track whose last span ends a gap before it
proc gorgebias::route_tracks {spans} {
    variable route_rules
    set gap [dict get $route_rules bus_gap]
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set placed -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + $gap <= $x1 + 1e-6} {
                set placed $track
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $x2
        } else {
            lset ends $placed $x2
        }
        lappend result [list $net $placed $x1 $x2]
    }
    return $result
}

# buses on Metal5 from y upwards, at most $count tracks, and a drop on
# Metal4 from every point to its bus; returns {net y x1 x2} for each bus
proc gorgebias::route_buses {y count} {
    variable route_rules
    variable route_points
    dict with route_rules {}
    set half [expr {$wire / 2.0}]

    set spans {}
    foreach net [lsort -unique [lmap point $route_points {lindex $point 0}]] {
        set xs {}
        foreach point $route_points {
            if {[lindex $point 0] eq $net} {
                lappend xs [lindex $point 1]
            }
        }
        if {[llength $xs] < 2} {
            error "route_buses: net $net has one point only"
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set tracks [route_tracks $spans]
    set used [expr {[tcl::mathfunc::max {*}[lmap track $tracks {lindex $track 1}]] + 1}]
    if {$used > $count} {
        error "route_buses: the nets need $used tracks, the band holds $count"
    }

    set buses {}
    foreach track $tracks {
        lassign $track net index x1 x2
        set level [expr {$y + $index * $bus_pitch}]
        rect m5 $x1 [expr {$level - $half}] $x2 [expr {$level + $half}]
        foreach point $route_points {
            lassign $point name x py
            if {$name ne $net} {
                continue
            }
            if {abs($py - $level) > 1e-6} {
                rect m4 [expr {$x - $half}] [expr {min($py, $level)}] [expr {$x + $half}] [expr {max($py, $level)}]
            }
            via_stack $x $level 4 5
        }
        lappend buses [list $net $level $x1 $x2]
    }
    return $buses
}
