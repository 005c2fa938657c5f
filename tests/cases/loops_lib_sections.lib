* load library with two corner sections and one shared cell
.lib fast
.subckt load a VSS
R1 a VSS 1k
.ends
.endl fast
.lib slow
.subckt load a VSS
R1 a VSS 2k
.ends
.endl slow
.subckt shared a VSS
R1 a VSS 5k
.ends
