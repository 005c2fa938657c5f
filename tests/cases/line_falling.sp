line measurement on a synthetic output current: falling by 10 uA per volt
.subckt stub VDD VSS EN IOUT
B1 VSS IOUT I = (4.6 - V(VDD)) * 1e-5
.ends
XDUT vdd 0 vdd iout stub
VDD vdd 0 3.3
VOUT iout 0 1.0

.control
.include ../../benches/ref10u/line.inc
.endc
.end
