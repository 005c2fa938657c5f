* tg_latch: inverter loop closed by a transmission gate while CLK is low,
* and fed from D through a second gate while CLK is high
.subckt tg_latch VDD VSS D CLK CLKB Q
XMN1 a CLK D VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP1 D CLKB a VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 Q a VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP2 Q a VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN3 b Q VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP3 b Q VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN4 a CLKB b VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP4 b CLK a VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends
