* beta_core: extracted beta multiplier, X4 with drain and source in geometric order
.subckt beta_core VDD VSS IOUT
X0 n n VSS__1 VSS__1 sg13_hv_nmos w=4u l=4u ng=1 m=1
X1 p n r VSS__1 sg13_hv_nmos w=16u l=4u ng=1 m=1
X2 r VSS__2 VSS__2 rppd w=0.5u l=60u b=0 m=1
X3 p p VDD__1 VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
X4 VDD p n VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
X5 IOUT p VDD__1 VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
R0 VSS VSS__1 0.92
R1 VSS__1 VSS__2 1.38
R2 VDD VDD__1 0.57
C0 n VSS__1 2.41f
C1 p VDD__1 1.86f
C2 r VSS__2 0.73f
C3 IOUT VSS__2 0.52f
.ends
