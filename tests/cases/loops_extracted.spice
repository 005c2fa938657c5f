* mirror_rc: extracted mirror with the supplies split into pieces
.subckt mirror_rc VDD VSS out
X0 nb nb VSS__1 VSS__2 sg13_hv_nmos w=2u l=2u ng=1 m=1
X1 pd nb VSS__1 VSS__2 sg13_hv_nmos w=2u l=2u ng=1 m=1
X2 pd pd VDD__1 VDD__1 sg13_hv_pmos w=4u l=2u ng=1 m=1
X3 out pd VDD__1 VDD__1 sg13_hv_pmos w=4u l=2u ng=1 m=1
X4 VDD__1 nb VSS__2 rppd w=0.5u l=40u b=0 m=1
R0 VSS VSS__1 0.84
R1 VSS__1 VSS__2 1.26
R2 VDD VDD__1 0.71
C0 nb VSS__2 1.93f
C1 pd VSS__1 0.87f
C2 pd VDD__1 1.12f
C3 out VSS__2 0.64f
.ends
