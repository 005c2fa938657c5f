settle measurement on a synthetic output current: leaves the band for the last time at 5.01 us
V1 wave 0 pwl(0 0 1u 10.5 5.009u 10.5 5.01u 10 12u 10)
R1 wave 0 1k

.control
tran 1n 12u 0 1n
let iout = v(wave)
let t0 = 0
.include ../../benches/ref10u/settle.inc
.endc
.end
