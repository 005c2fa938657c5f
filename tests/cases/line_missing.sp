line measurement with no source holding IOUT
.subckt stub VDD VSS EN IOUT
R1 IOUT VSS 100k
.ends
XDUT vdd 0 vdd iout stub
VDD vdd 0 3.3

.control
.include ../../benches/ref10u/line.inc
.endc
.end
