# two break nodes with an operating point at 1.0 V, 1.0 V and a dead square
# from 2.0 to 2.6 V on both, where both maps lie 0.3 mV below the diagonal
# and the closed loop does not move; with marked set, the points of the
# square on the upward sweep are marked
set marked 0
proc dead {x1 x2} {expr {$x1 >= 2.0 && $x1 <= 2.6 && $x2 >= 2.0 && $x2 <= 2.6}}
proc up2 {x1 x2} {
    if {[dead $x1 $x2]} {
        return [list [expr {$x1 - 0.0003}] [expr {$x2 - 0.0003}]]
    }
    return [list [expr {$x1 - 0.6 * ($x1 - 1.0)}] [expr {$x2 - 0.6 * ($x2 - 1.0)}]]
}
proc down2 {x1 x2} {up2 $x1 $x2}
proc marked2 {branch x1 x2} {expr {$::marked && $branch eq "up" && [dead $x1 $x2]}}
proc current2 {x1 x2} {expr {[dead $x1 $x2] ? 3e-13 : 1e-5}}
proc move2 {starts scale shunt} {
    lassign $starts x1 x2
    if {[dead $x1 $x2]} {
        return {0.0 0.0}
    }
    return [list [expr {0.5 * (1.0 - $x1)}] [expr {0.5 * (1.0 - $x2)}]]
}
proc fails {kind shunt} {return 0}
