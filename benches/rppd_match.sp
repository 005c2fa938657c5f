rppd_pair resistance and matching at 10 uA
X1 a1 0 b1 0 0 rppd_pair
IA 0 a1 10u
IB 0 b1 10u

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
.endc
.end
