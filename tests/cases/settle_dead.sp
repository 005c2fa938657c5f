settle measurement on a synthetic output current: a core that never starts
V1 wave 0 pwl(0 0 12u 0.0001)
R1 wave 0 1k

.control
tran 1n 12u 0 1n
let iout = v(wave)
let t0 = 0
.include ../../benches/ref10u/settle.inc
.endc
.end
