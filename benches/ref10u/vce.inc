* highest collector-emitter voltage over both npn13G2 groups, over every point of the analysis
let vce_q1 = v(xdut.va)
let vce_q2 = v(xdut.vb) - v(xdut.ve)
let vce_worst = vce_q1 * (vce_q1 ge vce_q2) + vce_q2 * (vce_q2 gt vce_q1)
let vce_peak = vecmax(vce_worst)
