# one crossing at 2.0 V of slope 0.99, whose closed loop moves 0.1 mV in
# 500 us toward it, so the map lies within 1 mV of the diagonal for 100 mV
# on either side
proc up {vx} {expr {$vx - 0.01 * ($vx - 2.0)}}
proc down {vx} {up $vx}
proc marked {branch vx} {return 0}
proc current {vx} {return 4e-8}
proc move {start scale shunt} {expr {-1e-4 * ($start - 2.0) / 0.02}}
proc fails {kind shunt} {return 0}
