ref10u dc operating point with IOUT at 1.0 V, 0 V and VDD - 1.2 V
XDUT vdd 0 en iout ref10u
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VOUT iout 0 1.0

* the core has a second, dead solution, so the operating point starts near the running one,
* and the plain first Newton step is skipped because the long rppd chains leave its matrix singular
.option noopiter
.nodeset v(xdut.ng)=1.45 v(xdut.va)=0.62 v(xdut.vb)=0.62 v(xdut.pg)={vdd-1.1} v(xdut.pc)={vdd-1.8} v(xdut.nc)=1.85

.control
op
let iout_ua = i(vout) * 1e6
let idd_ua = -i(vdd) * 1e6
.include vce.inc
echo "iout_ua = $&iout_ua"
echo "idd_ua = $&idd_ua"
echo "vce_max_v = $&vce_peak"
echo "va_v = $&v(xdut.va)"
echo "vb_v = $&v(xdut.vb)"
echo "ve_v = $&v(xdut.ve)"
echo "ng_v = $&v(xdut.ng)"
echo "pg_v = $&v(xdut.pg)"
echo "pc_v = $&v(xdut.pc)"
echo "nc_v = $&v(xdut.nc)"
echo "n2_v = $&v(xdut.n2)"
echo "su_v = $&v(xdut.su)"
let high = v(vdd) - 1.2
set high_v = "$&high"

alter vout dc = 0
op
let iout_low_ua = i(vout) * 1e6
echo "iout_low_ua = $&iout_low_ua"

alter vout dc = $high_v
op
let iout_high_ua = i(vout) * 1e6
echo "iout_high_ua = $&iout_high_ua"
.endc
