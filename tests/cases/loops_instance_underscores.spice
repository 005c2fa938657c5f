* two degenerated stages in a chain, instance names holding two underscores
.subckt stage in out VDD VSS
XM1 out in n VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
R1 n VSS 1k
R2 VDD out 10k
.ends
.subckt chain VDD VSS a c
Xs__1 a b VDD VSS stage
Xs__2 b c VDD VSS stage
.ends
