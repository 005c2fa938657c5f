collector-emitter measurement on synthetic node voltages: the ring group peaks higher, and later
.subckt stub ref
Va va ref pwl(0 0.5 0.5u 0.95 0.6u 0.5 2u 0.5)
Vb vb ref pwl(0 0.5 1.5u 1.05 1.6u 0.5 2u 0.5)
Ve ve ref pwl(0 0.05 2u 0.05)
.ends
XDUT 0 stub

.control
tran 10n 2u
.include ../../benches/ref10u/vce.inc
echo "vce_peak_v = $&vce_peak"
.endc
.end
