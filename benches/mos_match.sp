mirror_p, mirror_n, pair_n_sep, pair_n_shared and ring_nwell_test at their ref10u currents
VDD vdd 0 {vdd}

* PMOS mirror: MP2 diode-connected at 5 uA, MP1 and MP3 drains held at its gate
X1 pm1 p pm3 p vdd 0 mirror_p
IP p 0 5u
E1 e1 0 p 0 1
V1 pm1 e1 0
E3 e3 0 p 0 1
V3 pm3 e3 0

* start-up mirror: MNS1 at 0.1 uA, the MNS2 drain held at its gate
X2 sb ms 0 mirror_n
IS 0 sb 0.1u
ES es 0 sb 0 1
VS es ms 0

* separate pair: MN1 diode-connected at 5 uA, the MN2 drain held at its gate
X3 ng 0 n2 0 0 pair_n_sep
IG 0 ng 5u
EG eg 0 ng 0 1
VG eg n2 0

* shared pair: both sides diode-connected at 5 uA
X4 a a b b 0 0 pair_n_shared
ISA 0 a 5u
ISB 0 b 5u

* PMOS in its n-well ring, diode-connected at 5 uA
X5 d d vdd 0 ring_nwell_test
ID d 0 5u

* gm/Id comes from a difference of two operating points a few mV apart,
* which the default tolerances move by about 0.5 %
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
op
let mp1_err = 100 * (i(v1) / 5e-6 - 1)
let mp3_err = 100 * (i(v3) / 10e-6 - 1)
let mns2_err = 100 * (i(vs) / 1.2e-6 - 1)
let ratio_mn2 = i(vg) / 5e-6
let shared_offset = 1000 * (v(a) - v(b))
let vsg = v(vdd) - v(d)
* the next operating point is a new plot, so the first values travel as variables
let p_before = v(p)
let sb_before = v(sb)
let ng_before = v(ng)
set values = ( $&mp1_err $&mp3_err $&mns2_err $&ratio_mn2 $&shared_offset $&vsg $&p_before $&sb_before $&ng_before )

* gm/Id of each diode from a 1 % step of its current
alter ip dc = 5.05u
alter is dc = 0.101u
alter ig dc = 5.05u
op
let mp_gm_id = ln(1.01) / ($values[7] - v(p))
let mns_gm_id = ln(1.01) / (v(sb) - $values[8])
let sep_gm_id = ln(1.01) / (v(ng) - $values[9])
let sep_offset = 1000 * ln($values[4]) / sep_gm_id

echo "mp1_err_pct = $values[1]"
echo "mp3_err_pct = $values[2]"
echo "mp_gm_id = $&mp_gm_id"
echo "mns2_err_pct = $values[3]"
echo "mns_gm_id = $&mns_gm_id"
echo "sep_offset_mv = $&sep_offset"
echo "sep_gm_id = $&sep_gm_id"
echo "shared_offset_mv = $values[5]"
echo "ring_vsg_v = $values[6]"
.endc
.end
