ref10u return map opened at the gate of the PMOS mirror
XDUT vdd 0 vdd iout px ref10u_open
VDD vdd 0 {vdd}
VOUT iout 0 1.0
VX px 0 0
.option reltol=1e-5 vntol=1e-8

* with the loop open, the long rppd chains leave the first operating point singular at some corners,
* so every node gets 1 TOhm to ground, which moves no current of the map by more than a few pA
.option rshunt=1e12

.control
let top = @vdd[dc]
set top_v = "$&top"
dc vx 0 $top_v 1m
wrdata map.txt v(xdut.pg)
.endc
