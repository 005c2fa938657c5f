# one operating point at 1.0 V; the map stays 60 mV or more below the
# diagonal above 1.1 V except at the marked point 2.51 V of the upward
# sweep, which lies 2 mV below it
proc up {vx} {
    if {abs($vx - 2.51) < 1e-6} {
        return [expr {$vx - 0.002}]
    }
    return [expr {$vx - 0.6 * ($vx - 1.0)}]
}
proc down {vx} {expr {$vx - 0.6 * ($vx - 1.0)}}
proc marked {branch vx} {expr {$branch eq "up" && abs($vx - 2.51) < 1e-6}}
proc current {vx} {return 1e-5}
proc move {start scale shunt} {expr {0.5 * (1.0 - $start)}}
proc fails {kind shunt} {return 0}
