* three resistors and two transistors, one continued line
.subckt two_models A B C VSS
X1 A B VSS rppd l=4u w=0.5u
X2 B C VSS rppd l=4u w=0.5u
X3 C VSS VSS
+ rppd l=4u w=0.5u
X4 A B C VSS npn13g2 le=0.9u we=70n
X5 A B C VSS npn13G2 le=0.9u we=70n
C1 A VSS 1e-15
.ends
