* rail_latch: two cross-coupled inverters, whose states sit at the rails
.subckt rail_latch VDD VSS Q
XMN1 Q x VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP1 Q x VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 x Q VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP2 x Q VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends
