* mirror_p: common-centroid PMOS mirror of ref10u, MP1 1, MP2 1 and MP3 2 units of 12/6
.subckt mirror_p pm1 pm2 pm3 pg VDD VSS
XMP1 pm1 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2
XMP2 pm2 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2
XMP3A pm3 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2
XMP3B pm3 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2
.ends
