settle measurement on a synthetic output current: approaches from below and settles at 4.99 us
V1 wave 0 pwl(0 0 1u 9.5 4.989u 9.5 4.99u 10 12u 10)
R1 wave 0 1k

.control
tran 1n 12u 0 1n
let iout = v(wave)
let t0 = 0
.include ../../benches/ref10u/settle.inc
.endc
.end
