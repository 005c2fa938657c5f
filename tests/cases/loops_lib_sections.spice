* latch whose loads come from an included library with corner sections
.include loops_lib_sections.lib
.subckt latch VDD VSS a b
XM1 a b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 b a VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
X1 VDD a shared
X2 VDD b shared
.ends
