ref10u start-up on a 1 us supply ramp with EN tied to VDD
XDUT vdd 0 vdd iout ref10u
VDD vdd 0 pwl(0 0 1u {vdd})
VOUT iout 0 1.0

* trapezoidal integration rings in the current of VOUT, by several percent from one point to the next
.option method=gear
* the coupling capacitors of the extracted netlist give the default solver a fill-in that
* makes a run thirty times slower, which KLU avoids
.option klu

.control
tran 2n 20u 0 5n
let iout = i(vout) * 1e6
let t0 = 0
.include settle.inc
.include vce.inc
echo "vce_peak_v = $&vce_peak"
.endc
