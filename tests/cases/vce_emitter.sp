collector-emitter measurement on synthetic node voltages: the emitter of the ring group is lifted
.subckt stub ref
Va va ref pwl(0 0.7 2u 0.7)
Vb vb ref pwl(0 1.0 2u 1.0)
Ve ve ref pwl(0 0.4 2u 0.4)
.ends
XDUT 0 stub

.control
tran 10n 2u
.include ../../benches/ref10u/vce.inc
echo "vce_peak_v = $&vce_peak"
.endc
.end
