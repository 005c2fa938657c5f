settle measurement on a synthetic output current: settled at 1 us except for a dip of 2 % at 3 us
V1 wave 0 pwl(0 0 1u 10 3u 10 3.001u 9.8 3.002u 10 12u 10)
R1 wave 0 1k

.control
tran 1n 12u 0 1n
let iout = v(wave)
let t0 = 0
.include ../../benches/ref10u/settle.inc
.endc
.end
