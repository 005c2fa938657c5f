* ring_sub_test: one rppd unit inside a 1 um substrate ring
.subckt ring_sub_test R1 R2 VSS
XR R1 R2 VSS rppd w=0.5u l=2u b=0 m=1
.ends
