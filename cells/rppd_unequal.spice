* rppd_unequal: three interleaved rppd resistors of 2, 20 and 16 units of 1 x 3 um
.subckt rppd_unequal A1 A2 B1 B2 C1 C2 VSS
XRA1 A1 a_1 VSS rppd w=1u l=3u b=0
XRA2 a_1 A2 VSS rppd w=1u l=3u b=0
XRB1 B1 b_1 VSS rppd w=1u l=3u b=0
XRB2 b_1 b_2 VSS rppd w=1u l=3u b=0
XRB3 b_2 b_3 VSS rppd w=1u l=3u b=0
XRB4 b_3 b_4 VSS rppd w=1u l=3u b=0
XRB5 b_4 b_5 VSS rppd w=1u l=3u b=0
XRB6 b_5 b_6 VSS rppd w=1u l=3u b=0
XRB7 b_6 b_7 VSS rppd w=1u l=3u b=0
XRB8 b_7 b_8 VSS rppd w=1u l=3u b=0
XRB9 b_8 b_9 VSS rppd w=1u l=3u b=0
XRB10 b_9 b_10 VSS rppd w=1u l=3u b=0
XRB11 b_10 b_11 VSS rppd w=1u l=3u b=0
XRB12 b_11 b_12 VSS rppd w=1u l=3u b=0
XRB13 b_12 b_13 VSS rppd w=1u l=3u b=0
XRB14 b_13 b_14 VSS rppd w=1u l=3u b=0
XRB15 b_14 b_15 VSS rppd w=1u l=3u b=0
XRB16 b_15 b_16 VSS rppd w=1u l=3u b=0
XRB17 b_16 b_17 VSS rppd w=1u l=3u b=0
XRB18 b_17 b_18 VSS rppd w=1u l=3u b=0
XRB19 b_18 b_19 VSS rppd w=1u l=3u b=0
XRB20 b_19 B2 VSS rppd w=1u l=3u b=0
XRC1 C1 c_1 VSS rppd w=1u l=3u b=0
XRC2 c_1 c_2 VSS rppd w=1u l=3u b=0
XRC3 c_2 c_3 VSS rppd w=1u l=3u b=0
XRC4 c_3 c_4 VSS rppd w=1u l=3u b=0
XRC5 c_4 c_5 VSS rppd w=1u l=3u b=0
XRC6 c_5 c_6 VSS rppd w=1u l=3u b=0
XRC7 c_6 c_7 VSS rppd w=1u l=3u b=0
XRC8 c_7 c_8 VSS rppd w=1u l=3u b=0
XRC9 c_8 c_9 VSS rppd w=1u l=3u b=0
XRC10 c_9 c_10 VSS rppd w=1u l=3u b=0
XRC11 c_10 c_11 VSS rppd w=1u l=3u b=0
XRC12 c_11 c_12 VSS rppd w=1u l=3u b=0
XRC13 c_12 c_13 VSS rppd w=1u l=3u b=0
XRC14 c_13 c_14 VSS rppd w=1u l=3u b=0
XRC15 c_14 c_15 VSS rppd w=1u l=3u b=0
XRC16 c_15 C2 VSS rppd w=1u l=3u b=0
.ends
