rppd_pair, rppd_pair_wide, rppd_trio and ring_sub_test resistance and matching at 10 uA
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
.endc
.end
