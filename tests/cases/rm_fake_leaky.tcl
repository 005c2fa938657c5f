# one operating point at 1.0 V and a span from 2.0 to 2.5 V that lies 0.3 mV
# below the diagonal, whose closed loop converges only with the 1e12 ohm
# shunt; the branch current in the span is set by the variable leak
set leak 29e-12
proc difference {vx} {
    if {$vx < 1.6} {
        return [expr {-0.6 * ($vx - 1.0)}]
    } elseif {$vx < 2.0} {
        return [expr {-0.36 + 0.8993 * ($vx - 1.6)}]
    } elseif {$vx < 2.5} {
        return -0.0003
    }
    return [expr {-0.0003 - 0.1 * ($vx - 2.5)}]
}
proc up {vx} {expr {$vx + [difference $vx]}}
proc down {vx} {up $vx}
proc marked {branch vx} {return 0}
proc current {vx} {expr {$vx < 1.9 ? 1e-5 : $::leak}}
proc move {start scale shunt} {expr {$start < 1.9 ? 0.5 * (1.0 - $start) : -0.002}}
proc fails {kind shunt} {expr {$kind eq "span" && $shunt eq "1e15"}}
