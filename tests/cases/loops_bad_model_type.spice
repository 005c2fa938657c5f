* a bipolar element that names a MOS model
.model nch nmos level=1
.subckt wrong VDD VSS a b
Q1 a b VSS nch
R1 VDD a 1k
R2 VDD b 1k
.ends
