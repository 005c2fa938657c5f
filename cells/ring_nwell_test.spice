* ring_nwell_test: one 4/1 PMOS inside an n-well ring and a substrate ring
.subckt ring_nwell_test d g VDD VSS
XMP d g VDD VDD sg13_hv_pmos w=4u l=1u ng=1
.ends
