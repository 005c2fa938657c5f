* mirror_core: delta-vbe core under a cascoded pmos mirror
.subckt mirror_core VDD VSS pc
XMP1 pm1 pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP2 pm2 pg VDD VDD sg13_hv_pmos w=8u l=4u ng=1 m=1
XMP1C ng pc pm1 VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
XMP2C pg pc pm2 VDD sg13_hv_pmos w=8u l=1u ng=1 m=1
XMN1 ng ng va VSS sg13_hv_nmos w=20u l=4u ng=1 m=1
XMN2 pg ng vb VSS sg13_hv_nmos w=20u l=4u ng=1 m=1
XQ1 va va VSS VSS npn13G2 Nx=1
XQ2A vb vb ve VSS npn13G2 Nx=1
XQ2B vb vb ve VSS npn13G2 Nx=1
XQ2C vb vb ve VSS npn13G2 Nx=1
XQ2D vb vb ve VSS npn13G2 Nx=1
XR1 ve VSS VSS rppd w=0.5u l=20u b=0 m=1
.ends
