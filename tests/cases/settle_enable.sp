settle measurement on a synthetic output current: event at 1 us, settled at 3.5 us
V1 wave 0 pwl(0 0 1u 0 3.499u 11 3.5u 10 12u 10)
R1 wave 0 1k

.control
tran 1n 12u 0 1n
let iout = v(wave)
let t0 = 1e-6
.include ../../benches/ref10u/settle.inc
.endc
.end
