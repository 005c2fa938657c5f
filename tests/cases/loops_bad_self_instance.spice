* a subcircuit that instantiates itself
.subckt loop_cell VDD VSS a b
XM1 a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
X1 VDD VSS b a loop_cell
.ends
