ref10u line sensitivity from 2.8 V to 3.6 V with IOUT at 1.0 V
XDUT vdd 0 vdd iout ref10u
VDD vdd 0 {vdd}
VOUT iout 0 1.0

* the core has a second, dead solution, so the operating point starts near the running one,
* and the plain first Newton step is skipped because the long rppd chains leave its matrix singular
.option noopiter
.nodeset v(xdut.ng)=1.45 v(xdut.va)=0.62 v(xdut.vb)=0.62 v(xdut.pg)={vdd-1.1} v(xdut.pc)={vdd-1.8} v(xdut.nc)=1.85

.control
.include line.inc
.endc
