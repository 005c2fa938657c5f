* a kit MOS written with three nets
.subckt short VDD VSS a b
XM1 a b VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
R1 VDD a 1k
.ends
