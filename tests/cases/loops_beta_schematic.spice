* beta_core: self-biased beta multiplier with an output mirror
.subckt beta_core VDD VSS IOUT
XMN1 n n VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 p n r VSS sg13_hv_nmos w=16u l=4u ng=1 m=1
XR1 r VSS VSS rppd w=0.5u l=60u b=0 m=1
XMP1 p p VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP2 n p VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP3 IOUT p VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
.ends
