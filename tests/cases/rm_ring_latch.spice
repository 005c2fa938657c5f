* ring_latch: a weak inverter pair on a node of a three-inverter ring.  The
* ring holds the node near its midpoint at dc, so the map of the pair is
* stable there, while the ring oscillates once the loop is closed.
.subckt ring_latch VDD VSS OUT
XMN1 b a VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP1 b a VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 c b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP2 c b VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN3 a c VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP3 a c VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN4 d a VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP4 d a VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMN5 a d VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMP5 a d VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1
CA a VSS 10p
CB b VSS 10p
CC c VSS 10p
XMN6 OUT c VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP6 OUT c VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends
