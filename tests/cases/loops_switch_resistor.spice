* switch_resistor: nmos switch across the middle segment of an rppd string
.subckt switch_resistor VDD VSS trim
XR1 VDD a VSS rppd w=0.5u l=20u b=0 m=1
XR2 a b VSS rppd w=0.5u l=20u b=0 m=1
XR3 b VSS VSS rppd w=0.5u l=20u b=0 m=1
XM1 a trim b VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
.ends
