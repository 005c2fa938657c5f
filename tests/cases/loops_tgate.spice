* tgate: transmission gate between two resistor-loaded nodes
.subckt tgate VDD VSS on onb
R1 VDD a 50k
R2 b VSS 50k
XM1 a on b VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 b onb a VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
