collector-emitter measurement on synthetic node voltages: the ring group is higher
.subckt stub ref
Va va ref pwl(0 0.6 2u 0.6)
Vb vb ref pwl(0 0.9 2u 0.9)
Ve ve ref pwl(0 0.05 2u 0.05)
.ends
XDUT 0 stub

.control
tran 10n 2u
.include ../../benches/ref10u/vce.inc
echo "vce_peak_v = $&vce_peak"
.endc
.end
