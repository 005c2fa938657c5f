* output current at four supplies, EN tied to VDD, IOUT held by vout
alter vdd dc = 2.8
op
let iout_ua = i(vout) * 1e6
set iout_2v8 = "$&iout_ua"

alter vdd dc = 3.0
op
let iout_ua = i(vout) * 1e6
set iout_3v0 = "$&iout_ua"

alter vdd dc = 3.3
op
let iout_ua = i(vout) * 1e6
set iout_3v3 = "$&iout_ua"

alter vdd dc = 3.6
op
let iout_ua = i(vout) * 1e6
set iout_3v6 = "$&iout_ua"

let sens_pct_per_v = 100 * abs($iout_3v6 - $iout_3v0) / (0.6 * $iout_3v3)
let low_supply_dev_pct = 100 * abs($iout_2v8 - $iout_3v3) / $iout_3v3
echo "iout_2v8_ua = $iout_2v8"
echo "iout_3v0_ua = $iout_3v0"
echo "iout_3v3_ua = $iout_3v3"
echo "iout_3v6_ua = $iout_3v6"
echo "sens_pct_per_v = $&sens_pct_per_v"
echo "low_supply_dev_pct = $&low_supply_dev_pct"
