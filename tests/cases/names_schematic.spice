* an inverter as the schematic of the name check
.subckt inv VDD VSS IN OUT
XMP OUT IN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
