* moscap: self-biased core with a mos capacitor from pg to ng
.subckt moscap VDD VSS IOUT
XMN1 ng ng VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 pg ng ns VSS sg13_hv_nmos w=16u l=4u ng=1 m=1
XR1 ns VSS VSS rppd w=0.5u l=60u b=0 m=1
XMP1 pg pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP2 ng pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP3 IOUT pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMC ng pg ng VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
.ends
