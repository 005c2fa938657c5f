# one operating point at 1.0 V; from 2.8 to 3.35 V the upward branch gives
# 0 V and the downward one 0.3 V, so the span holds no crossing, and the
# closed loop moves down from it with the map
proc up {vx} {
    if {$vx < 2.8} {
        return [expr {$vx - 0.6 * ($vx - 1.0)}]
    }
    return 0.0
}
proc down {vx} {
    if {$vx < 2.8} {
        return [up $vx]
    }
    return 0.3
}
proc marked {branch vx} {return 0}
proc current {vx} {return 1e-5}
proc move {start scale shunt} {expr {0.5 * (1.0 - $start)}}
proc fails {kind shunt} {return 0}
