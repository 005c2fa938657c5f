diode_latch operating points and transient hold at tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.include diode_latch.spice
.temp 27

.param guess_a=1 guess_b=0.2 guess_c=3.3
.param ic_a=0 ic_b=0 ic_c=0

VDD vdd 0 3.3
X1 vdd 0 a b c diode_latch
CA a 0 10f
CB b 0 10f
CC c 0 10f

.nodeset v(a)={guess_a} v(b)={guess_b} v(c)={guess_c}
.ic v(a)={ic_a} v(b)={ic_b} v(c)={ic_c}

.control
* each transient starts 0.1 V off its operating point toward the other state,
* because a transient started exactly on a metastable point would also hold there
let kick = 0.1
let tolerance = 0.01

* state 1
op
let a1 = v(a)
let b1 = v(b)
let c1 = v(c)
echo "state1_a_v = $&a1"
echo "state1_b_v = $&b1"
echo "state1_c_v = $&c1"
set ref_a = "$&a1"
set ref_b = "$&b1"
set ref_c = "$&c1"
set first_b = "$&b1"
let start_a = a1 + kick
let start_b = b1 + kick
let start_c = c1 - kick
alterparam ic_a = $&start_a
alterparam ic_b = $&start_b
alterparam ic_c = $&start_c
reset

tran 10n 5u
let last = length(time) - 1
let end_a = v(a)[last]
let end_b = v(b)[last]
let end_c = v(c)[last]
let drift_a = abs(end_a - $ref_a)
let drift_b = abs(end_b - $ref_b)
let drift_c = abs(end_c - $ref_c)
let stable = (drift_a lt tolerance) and (drift_b lt tolerance) and (drift_c lt tolerance)
echo "state1_tran_a_v = $&end_a"
echo "state1_tran_b_v = $&end_b"
echo "state1_tran_c_v = $&end_c"
echo "state1_stable = $&stable"

* state 2
alterparam guess_a = 3.3
alterparam guess_b = 3.3
alterparam guess_c = 0
reset
op
let a2 = v(a)
let b2 = v(b)
let c2 = v(c)
echo "state2_a_v = $&a2"
echo "state2_b_v = $&b2"
echo "state2_c_v = $&c2"
let split = abs(b2 - $first_b)
echo "state_split_b_v = $&split"
set ref_a = "$&a2"
set ref_b = "$&b2"
set ref_c = "$&c2"
let start_a = a2 - kick
let start_b = b2 - kick
let start_c = c2 + kick
alterparam ic_a = $&start_a
alterparam ic_b = $&start_b
alterparam ic_c = $&start_c
reset

tran 10n 5u
let last = length(time) - 1
let end_a = v(a)[last]
let end_b = v(b)[last]
let end_c = v(c)[last]
let drift_a = abs(end_a - $ref_a)
let drift_b = abs(end_b - $ref_b)
let drift_c = abs(end_c - $ref_c)
let stable = (drift_a lt tolerance) and (drift_b lt tolerance) and (drift_c lt tolerance)
echo "state2_tran_a_v = $&end_a"
echo "state2_tran_b_v = $&end_b"
echo "state2_tran_c_v = $&end_c"
echo "state2_stable = $&stable"
.endc
.end
