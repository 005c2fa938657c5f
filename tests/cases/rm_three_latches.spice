* three_latches: three inverter latches that share no node
.subckt three_latches VDD VSS
XMN1 b a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 b a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 a b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2 a b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN3 d c VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP3 d c VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN4 c d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP4 c d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN5 f e VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP5 f e VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN6 e f VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP6 e f VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
