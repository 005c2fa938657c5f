* bad_subckt: mirror driving an instance of a subcircuit that is not in the file
.subckt bad_subckt VDD VSS out
R1 VDD nb 200k
XM1 nb nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 pd nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XBUF pd out VDD VSS buffer
.ends
