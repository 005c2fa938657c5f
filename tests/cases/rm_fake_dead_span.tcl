# a map with its operating point at 1.0 V and a dead span from 1.8 to 2.6 V
# that runs within 0.5 mV of the diagonal and crosses it eight times; the
# closed loop does not move there and falls into the span from above
proc difference {vx} {
    if {$vx < 1.4} {
        return [expr {-0.6 * ($vx - 1.0)}]
    } elseif {$vx < 1.8} {
        return [expr {-0.24 + 0.6 * ($vx - 1.4)}]
    } elseif {$vx < 2.6} {
        return [expr {0.0005 * sin(2 * 3.14159265358979 * ($vx - 1.8) / 0.2)}]
    }
    return [expr {-0.1 * ($vx - 2.6)}]
}
proc up {vx} {expr {$vx + [difference $vx]}}
proc down {vx} {up $vx}
proc marked {branch vx} {return 0}
proc current {vx} {expr {$vx < 1.7 ? 1e-5 : 2e-13}}
proc move {start scale shunt} {
    if {$start < 1.7} {
        return [expr {0.5 * (1.0 - $start)}]
    } elseif {$start <= 2.6} {
        return 0.0
    }
    return [expr {-0.5 * ($start - 2.6)}]
}
proc fails {kind shunt} {return 0}
