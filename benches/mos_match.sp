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

* gm/Id of each diode from a 1 % step of its current.  The second operating
* point is a new plot, so the first one's values are read from op1, where
* string variables would keep only six digits of a step of a few mV.
alter ip dc = 5.05u
alter is dc = 0.101u
alter ig dc = 5.05u
op
let mp_gm_id = ln(1.01) / (op1.v(p) - v(p))
let mns_gm_id = ln(1.01) / (v(sb) - op1.v(sb))
let sep_gm_id = ln(1.01) / (v(ng) - op1.v(ng))
let sep_offset = 1000 * ln(op1.ratio_mn2) / sep_gm_id
let mp1_err = op1.mp1_err
let mp3_err = op1.mp3_err
let mns2_err = op1.mns2_err
let shared_offset = op1.shared_offset
let vsg = op1.vsg

echo "mp1_err_pct = $&mp1_err"
echo "mp3_err_pct = $&mp3_err"
echo "mp_gm_id = $&mp_gm_id"
echo "mns2_err_pct = $&mns2_err"
echo "mns_gm_id = $&mns_gm_id"
echo "sep_offset_mv = $&sep_offset"
echo "sep_gm_id = $&sep_gm_id"
echo "shared_offset_mv = $&shared_offset"
echo "ring_vsg_v = $&vsg"
.endc
.end
