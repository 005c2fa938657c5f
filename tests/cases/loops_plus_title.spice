+ a title line that begins with a plus sign
XM1 a b 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 b a 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
R1 vdd a 10k
R2 vdd b 10k
