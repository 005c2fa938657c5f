* self_biased: beta multiplier whose dead state a start-up resistor removes
.subckt self_biased VDD VSS IOUT
XMN1 n n VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMN2 p n r VSS sg13_hv_nmos w=16u l=4u ng=1 m=1
XR1 r VSS VSS rppd w=0.5u l=60u b=0 m=1
XMP1 p p VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP2 n p VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP3 IOUT p VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XRS VDD n VSS rppd w=0.5u l=200u b=0 m=1
.ends
