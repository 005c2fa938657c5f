* single_n: single NMOS of ref10u from mirror_cc, narrow and short fingers
.subckt single_n su ng enb en dw gw sw VSS
XMNS4 su ng VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMNI enb en VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMW dw gw sw VSS sg13_hv_nmos w=0.3u l=20u ng=1
.ends
