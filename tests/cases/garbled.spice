* a device line with its model missing
.subckt garbled A B VSS
X1 A
.ends
