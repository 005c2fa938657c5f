* rppd_pair_wide: two interleaved rppd resistors of four 2 x 12 um units
.subckt rppd_pair_wide A1 A2 B1 B2 VSS
XRA1 A1 a12 VSS rppd w=2u l=12u b=0 m=1
XRA2 a12 a23 VSS rppd w=2u l=12u b=0 m=1
XRA3 a23 a34 VSS rppd w=2u l=12u b=0 m=1
XRA4 a34 A2 VSS rppd w=2u l=12u b=0 m=1
XRB1 B1 b12 VSS rppd w=2u l=12u b=0 m=1
XRB2 b12 b23 VSS rppd w=2u l=12u b=0 m=1
XRB3 b23 b34 VSS rppd w=2u l=12u b=0 m=1
XRB4 b34 B2 VSS rppd w=2u l=12u b=0 m=1
.ends
