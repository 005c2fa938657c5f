collector-emitter measurement with the emitter node of the ring group missing
.subckt stub ref
Va va ref 0.8
Vb vb ref 0.7
.ends
XDUT 0 stub

.control
tran 10n 2u
.include ../../benches/ref10u/vce.inc
echo "vce_peak_v = $&vce_peak"
.endc
.end
