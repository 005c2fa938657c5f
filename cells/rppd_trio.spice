* rppd_trio: three interleaved rppd resistors of three 1 x 3 um units
.subckt rppd_trio A1 A2 B1 B2 C1 C2 VSS
XRA1 A1 a12 VSS rppd w=1u l=3u b=0 m=1
XRA2 a12 a23 VSS rppd w=1u l=3u b=0 m=1
XRA3 a23 A2 VSS rppd w=1u l=3u b=0 m=1
XRB1 B1 b12 VSS rppd w=1u l=3u b=0 m=1
XRB2 b12 b23 VSS rppd w=1u l=3u b=0 m=1
XRB3 b23 B2 VSS rppd w=1u l=3u b=0 m=1
XRC1 C1 c12 VSS rppd w=1u l=3u b=0 m=1
XRC2 c12 c23 VSS rppd w=1u l=3u b=0 m=1
XRC3 c23 C2 VSS rppd w=1u l=3u b=0 m=1
.ends
