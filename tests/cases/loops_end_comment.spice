* latch in a deck whose end card carries a comment
XM1 a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 b a VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
R1 VDD a 10k
R2 VDD b 10k
.end ; nothing below is read
this line is no netlist
