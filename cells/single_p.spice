* single_p: single PMOS of ref10u from mirror_cc, a narrow long finger and a short one
.subckt single_p sb gs enb en VDD VSS
XMPS1 sb gs VDD VDD sg13_hv_pmos w=0.3u l=30u ng=1
XMPI enb en VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends
