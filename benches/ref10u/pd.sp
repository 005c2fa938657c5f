ref10u supply current with EN low
XDUT vdd 0 en iout ref10u
VDD vdd 0 {vdd}
VEN en 0 0
VOUT iout 0 1.0

* the plain first Newton step is skipped because the long rppd chains leave its matrix singular
.option noopiter

.control
op
let idd_ua = -i(vdd) * 1e6
let iout_off_ua = i(vout) * 1e6
echo "idd_ua = $&idd_ua"
echo "iout_off_ua = $&iout_off_ua"
.endc
