* hier: two degenerated nmos stages in a ring
.subckt stage in out VDD VSS
XM1 out in src VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XR1 src VSS VSS rppd w=0.5u l=4u b=0 m=1
XR2 VDD out VSS rppd w=0.5u l=40u b=0 m=1
.ends

.subckt hier VDD VSS a b
X1 a b VDD VSS stage
X2 b a VDD VSS stage
.ends
