* s1_latch: self-biased core with a pull-down on ng held by an inverter latch
.subckt s1_latch VDD VSS IOUT
XMN1 ng ng VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 pg ng ns VSS sg13_hv_nmos w=16u l=4u ng=1 m=1
XR1 ns VSS VSS rppd w=0.5u l=60u b=0 m=1
XMP1 pg pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP2 ng pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP3 IOUT pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1

XMN3 y x VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMP4 y x VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMN4 x y VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMP5 x y VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1

XMN5 ng x VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
