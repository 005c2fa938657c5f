* mirror_n: start-up mirror of ref10u, MNS1 1 and MNS2 12 units of 2/2
.subckt mirror_n sb ms VSS
XMNS1 sb sb VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMNS2 ms sb VSS VSS sg13_hv_nmos w=24u l=2u ng=12
.ends
