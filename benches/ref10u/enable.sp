ref10u start-up on the rising edge of EN at 1 us with VDD steady
XDUT vdd 0 en iout ref10u
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 1u 0 1.01u {vdd})
VOUT iout 0 1.0

* trapezoidal integration rings in the current of VOUT, by several percent from one point to the next
.option method=gear
* the coupling capacitors of the extracted netlist give the default solver a fill-in that
* makes a run thirty times slower, which KLU avoids
.option klu

.control
tran 2n 20u 0 5n
let iout = i(vout) * 1e6
let t0 = 1e-6
.include settle.inc
.endc
