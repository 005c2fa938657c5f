* bad_line: mirror with a resistor line that has one node
.subckt bad_line VDD VSS out
R1 VDD nb 200k
R2 nb
XM1 nb nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 out nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends
