* a cell with coupling capacitors, continued lines and one capacitor named in lower case
.subckt capcell a b c VSS
X1 a b c VSS sg13_hv_nmos w=1u
+ l=1u
Cw0 a b 1.5f
Cw1 b c 0.2f
+ m=1
c2 a VSS 3f
R1 c VSS 1k
.ends
