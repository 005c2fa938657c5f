* master_slave: two transmission-gate latches in series on opposite clock phases
.subckt master_slave VDD VSS D CLK CLKB Q
XMN1 a1 CLKB D VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP1 D CLK a1 VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 q1 a1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP2 q1 a1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN3 b1 q1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP3 b1 q1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN4 a1 CLK b1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP4 b1 CLKB a1 VDD sg13_hv_pmos w=2u l=0.5u ng=1

XMN5 a2 CLK q1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP5 q1 CLKB a2 VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN6 Q a2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP6 Q a2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN7 b2 Q VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP7 b2 Q VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN8 a2 CLKB b2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP8 b2 CLK a2 VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends
