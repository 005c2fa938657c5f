* mirror: resistor-biased nmos mirror with a pmos mirror load
.subckt mirror VDD VSS out
R1 VDD nb 200k
XM1 nb nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 pd nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM3 pd pd VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XM4 out pd VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
.ends
