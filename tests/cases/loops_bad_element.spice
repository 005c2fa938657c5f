* bad_element: mirror with a controlled source as its load
.subckt bad_element VDD VSS out
R1 VDD nb 200k
XM1 nb nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 pd nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
R2 VDD pd 100k
E1 out VSS pd VSS 2
.ends
