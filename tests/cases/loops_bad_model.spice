* bad_model: mirror with one device of a model outside the kit
.subckt bad_model VDD VSS out
R1 VDD nb 200k
XM1 nb nb VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM2 out nb VSS VSS nokit w=2u l=2u ng=1 m=1
.ends
