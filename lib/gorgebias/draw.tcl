namespace eval gorgebias {
    variable terminals {}
}

# drawing helpers, all coordinates in um

proc gorgebias::um {value} {
    return [format %.3fum $value]
}

proc gorgebias::rect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# a labelled terminal on metal.  It becomes a port only through make_ports,
# which a test cell calls and a block does not.
proc gorgebias::pin {name type x1 y1 x2 y2} {
    variable terminals
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
    label $name c $type
    lappend terminals [list $name $x1 $y1 $x2 $y2 $type]
}

# terminals drawn under one name labelled with another, as a block names
# a primitive's terminals after its own nets
proc gorgebias::relabel {names} {
    variable terminals
    if {[llength $names] % 2} {
        error "relabel: names must pair each terminal with a net, not '$names'"
    }
    set found {}
    set result {}
    foreach terminal $terminals {
        lassign $terminal name x1 y1 x2 y2 type
        if {[dict exists $names $name]} {
            box values [um $x1] [um $y1] [um $x2] [um $y2]
            erase labels
            set name [dict get $names $name]
            label $name c $type
            lappend found [lindex $terminal 0]
        }
        lappend result [list $name $x1 $y1 $x2 $y2 $type]
    }
    foreach name [dict keys $names] {
        if {$name ni $found} {
            error "relabel: no terminal '$name' was drawn"
        }
    }
    set terminals $result
}

# ports of the current cell from the terminals drawn into it, once for
# each name; with no names given, every terminal becomes a port
proc gorgebias::make_ports {{names {}}} {
    variable terminals
    set done {}
    foreach terminal $terminals {
        lassign $terminal name x1 y1 x2 y2
        if {$name in $done || ([llength $names] && $name ni $names)} {
            continue
        }
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        port make
        lappend done $name
    }
    foreach name $names {
        if {$name ni $done} {
            error "make_ports: no terminal '$name' was drawn"
        }
    }
    set terminals {}
    return $done
}

# square via pads between two metal levels, centred on x y.  Magic puts via
# cuts on a fixed 0.41 um lattice, so a via area under 0.62 um may get no cut.
proc gorgebias::via_stack {x y from to {size 0.62}} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.06}]
    for {set level $from} {$level < $to} {incr level} {
        rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect m$to [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

proc gorgebias::check_number {what value} {
    if {![string is double -strict $value]} {
        error "$what must be a number, not '$value'"
    }
}

proc gorgebias::check_least {what value least} {
    if {![string is double -strict $value] || $value < $least} {
        error "$what must be at least $least um, not '$value'"
    }
}

proc gorgebias::check_grid {what value step} {
    check_number $what $value
    set steps [expr {$value / $step}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$what $value um is off the [expr {round($step * 1000)}] nm grid"
    }
}

# item indices, each item $share times, spread evenly: every place goes to
# the item whose next place is due first, ties to the earlier item
proc gorgebias::spread {shares} {
    set total 0
    foreach share $shares {
        incr total $share
    }
    set placed [lrepeat [llength $shares] 0]
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best -1
        set index 0
        foreach share $shares {
            set done [lindex $placed $index]
            if {$done < $share} {
                set due [expr {($done + 0.5) * $total / double($share)}]
                if {$best < 0 || $due < $best_due} {
                    set best $index
                    set best_due $due
                }
            }
            incr index
        }
        lappend order $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $order
}

proc gorgebias::check_count {what value {least 1}} {
    if {![string is integer -strict $value]} {
        error "$what must be a whole number, not '$value'"
    }
    if {$value < $least} {
        error "$what must be at least $least, not $value"
    }
}

# the kit's device cells, read once and kept as drawn
proc gorgebias::kit_cells {} {
    variable kit_read
    if {[info exists kit_read]} {
        return
    }
    set edit [cellname list self]
    gds readonly true
    gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]
    gds readonly false
    load $edit
    set kit_read 1
}

# what a drawing call returns, drawn in a scratch cell that is then
# deleted, so that a block can size a part before it places it
proc gorgebias::trial {command} {
    variable terminals
    set kept $terminals
    set edit [cellname list self]
    load gorgebias_trial
    set code [catch {uplevel 1 $command} result]
    load $edit
    cellname delete gorgebias_trial
    set terminals $kept
    if {$code} {
        error $result
    }
    return $result
}

proc gorgebias::place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    return [getcell $cell child 0 0]
}
