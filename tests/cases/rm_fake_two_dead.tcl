# an operating point at 1.0 V and two spans 0.3 mV below the diagonal, 1.8 to
# 2.0 V and 2.4 to 2.6 V, where the closed loop does not move; between them
# the map lies 50 mV below the diagonal, or with between set, crosses it at
# 2.2 V with a slope of 1.5
set between 0
proc difference {vx} {
    if {$vx < 1.6} {
        return [expr {-0.6 * ($vx - 1.0)}]
    } elseif {$vx < 1.8} {
        return [expr {-0.36 + 1.7985 * ($vx - 1.6)}]
    } elseif {$vx <= 2.0 || ($vx >= 2.4 && $vx <= 2.6)} {
        return -0.0003
    } elseif {$vx < 2.4} {
        return [expr {$::between ? 0.5 * ($vx - 2.2) : -0.05}]
    }
    return [expr {-0.0003 - 0.1 * ($vx - 2.6)}]
}
proc up {vx} {expr {$vx + [difference $vx]}}
proc down {vx} {up $vx}
proc marked {branch vx} {return 0}
proc current {vx} {expr {$vx < 1.7 ? 1e-5 : 2e-13}}
proc move {start scale shunt} {
    if {$start < 1.7} {
        return [expr {0.5 * (1.0 - $start)}]
    } elseif {$start <= 2.0 || ($start >= 2.4 && $start <= 2.6)} {
        return 0.0
    }
    return [expr {[difference $start] > 0 ? 0.01 : -0.01}]
}
proc fails {kind shunt} {return 0}
