* diode_latch: diode-connected nmos inside a positive feedback loop
.subckt diode_latch VDD VSS a b c
XM1 a a b VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
R1 VDD a 1meg
R2 b VSS 100k

XM2 c a VSS VSS sg13_hv_nmos w=0.3u l=3u ng=1 m=1
R3 VDD c 200k

XM3 b c VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
.ends
