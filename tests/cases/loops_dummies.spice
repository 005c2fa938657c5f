* mirror_core: extracted delta-vbe core, pmos mirror row with end dummies
.subckt mirror_core VDD VSS pc
X0 VDD__1 VDD__1 VDD__1 VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
X1 pm1 pg VDD__1 VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
X2 pm2 pg VDD__1 VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
X3 VDD__2 VDD__2 VDD__1 VDD__1 sg13_hv_pmos w=8u l=4u ng=1 m=1
X4 ng pc pm1 VDD__1 sg13_hv_pmos w=8u l=1u ng=1 m=1
X5 pg pc pm2 VDD__1 sg13_hv_pmos w=8u l=1u ng=1 m=1
X6 ng ng va VSS__1 sg13_hv_nmos w=20u l=4u ng=1 m=1
X7 pg ng vb VSS__1 sg13_hv_nmos w=20u l=4u ng=1 m=1
X8 va va VSS__1 VSS__1 npn13G2 Nx=1
X9 vb vb ve VSS__1 npn13G2 Nx=1
X10 vb vb ve VSS__1 npn13G2 Nx=1
X11 vb vb ve VSS__1 npn13G2 Nx=1
X12 vb vb ve VSS__1 npn13G2 Nx=1
X13 ve VSS__2 VSS__2 rppd w=0.5u l=20u b=0 m=1
R0 VDD VDD__1 0.48
R1 VDD__1 VDD__2 0.36
R2 VSS VSS__1 0.61
R3 VSS__1 VSS__2 0.95
C0 ng VSS__1 3.12f
C1 pg VDD__1 2.27f
C2 pm1 VDD__1 0.81f
C3 pm2 VDD__1 0.79f
C4 ve VSS__2 1.45f
.ends
