* dead_core: beta multiplier without start-up.  A leak device in deep
* subthreshold holds the NMOS gate n1 near VSS in the dead state, which is
* then stable, and the PMOS gate gp sits near VDD at femtoamperes, so a
* closed-loop run from beside that state moves by microvolts
.subckt dead_core VDD VSS VB IOUT
XMN1 n1 n1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMN2 gp n1 r VSS sg13_hv_nmos w=16u l=4u ng=1
XR1 r VSS VSS rppd w=0.5u l=60u b=0
XMP1 gp gp VDD VDD sg13_hv_pmos w=8u l=4u ng=1
XMP2 n1 gp VDD VDD sg13_hv_pmos w=8u l=4u ng=1
XMP3 IOUT gp VDD VDD sg13_hv_pmos w=8u l=4u ng=1
XML n1 VB VSS VSS sg13_hv_nmos w=1u l=10u ng=1
CP gp VSS 1p
.ends
