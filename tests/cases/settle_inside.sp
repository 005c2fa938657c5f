settle measurement on a synthetic output current: never outside the band
V1 wave 0 pwl(0 10.05 12u 10)
R1 wave 0 1k

.control
tran 1n 12u 0 1n
let iout = v(wave)
let t0 = 0
.include ../../benches/ref10u/settle.inc
.endc
.end
