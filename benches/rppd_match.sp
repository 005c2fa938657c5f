rppd_pair, rppd_pair_wide, rppd_trio, rppd_unequal and ring_sub_test resistance and matching at 10 uA
X1 a1 0 b1 0 0 rppd_pair
IA 0 a1 10u
IB 0 b1 10u

X2 wa1 0 wb1 0 0 rppd_pair_wide
IWA 0 wa1 10u
IWB 0 wb1 10u

X3 r1 0 0 ring_sub_test
IR 0 r1 10u

X4 ta1 0 tb1 0 tc1 0 0 rppd_trio
ITA 0 ta1 10u
ITB 0 tb1 10u
ITC 0 tc1 10u

X5 ua1 0 ub1 0 uc1 0 0 rppd_unequal
IUA 0 ua1 10u
IUB 0 ub1 10u
IUC 0 uc1 10u

.control
op
let ra = v(a1) / 10e-6 / 1000
let rb = v(b1) / 10e-6 / 1000
let diff = 100 * (ra - rb) / rb
let error = abs(diff)
echo "ra_kohm = $&ra"
echo "rb_kohm = $&rb"
echo "mismatch_pct = $&error"
echo "diff_pct = $&diff"

let wide_ra = v(wa1) / 10e-6 / 1000
let wide_rb = v(wb1) / 10e-6 / 1000
let wide_diff = 100 * (wide_ra - wide_rb) / wide_rb
let wide_error = abs(wide_diff)
echo "wide_ra_kohm = $&wide_ra"
echo "wide_mismatch_pct = $&wide_error"
echo "wide_diff_pct = $&wide_diff"

let ring_r = v(r1) / 10e-6 / 1000
echo "ring_r_kohm = $&ring_r"

let trio_ra = v(ta1) / 10e-6 / 1000
let trio_rc = v(tc1) / 10e-6 / 1000
echo "trio_ra_kohm = $&trio_ra"
echo "trio_rc_kohm = $&trio_rc"

* rppd_unequal: 2, 20 and 16 units, so B is 10 and C is 8 times A
let unequal_ra = v(ua1) / 10e-6 / 1000
let unequal_rb = v(ub1) / 10e-6 / 1000
let unequal_rc = v(uc1) / 10e-6 / 1000
let ratio_ba_err = 100 * (unequal_rb / (10 * unequal_ra) - 1)
let ratio_ca_err = 100 * (unequal_rc / (8 * unequal_ra) - 1)
echo "unequal_ra_kohm = $&unequal_ra"
echo "unequal_rb_kohm = $&unequal_rb"
echo "unequal_rc_kohm = $&unequal_rc"
echo "unequal_ba_err_pct = $&ratio_ba_err"
echo "unequal_ca_err_pct = $&ratio_ca_err"
.endc
.end
