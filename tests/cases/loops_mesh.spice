* mesh: an inverter latch beside a 6 x 6 mesh of resistors, written by tests/cases/mesh.tcl
.subckt mesh VDD VSS x y
R1 m0_0 m1_0 1k
R2 m0_0 m0_1 1k
R3 m0_1 m1_1 1k
R4 m0_1 m0_2 1k
R5 m0_2 m1_2 1k
R6 m0_2 m0_3 1k
R7 m0_3 m1_3 1k
R8 m0_3 m0_4 1k
R9 m0_4 m1_4 1k
R10 m0_4 m0_5 1k
R11 m0_5 m1_5 1k
R12 m1_0 m2_0 1k
R13 m1_0 m1_1 1k
R14 m1_1 m2_1 1k
R15 m1_1 m1_2 1k
R16 m1_2 m2_2 1k
R17 m1_2 m1_3 1k
R18 m1_3 m2_3 1k
R19 m1_3 m1_4 1k
R20 m1_4 m2_4 1k
R21 m1_4 m1_5 1k
R22 m1_5 m2_5 1k
R23 m2_0 m3_0 1k
R24 m2_0 m2_1 1k
R25 m2_1 m3_1 1k
R26 m2_1 m2_2 1k
R27 m2_2 m3_2 1k
R28 m2_2 m2_3 1k
R29 m2_3 m3_3 1k
R30 m2_3 m2_4 1k
R31 m2_4 m3_4 1k
R32 m2_4 m2_5 1k
R33 m2_5 m3_5 1k
R34 m3_0 m4_0 1k
R35 m3_0 m3_1 1k
R36 m3_1 m4_1 1k
R37 m3_1 m3_2 1k
R38 m3_2 m4_2 1k
R39 m3_2 m3_3 1k
R40 m3_3 m4_3 1k
R41 m3_3 m3_4 1k
R42 m3_4 m4_4 1k
R43 m3_4 m3_5 1k
R44 m3_5 m4_5 1k
R45 m4_0 m5_0 1k
R46 m4_0 m4_1 1k
R47 m4_1 m5_1 1k
R48 m4_1 m4_2 1k
R49 m4_2 m5_2 1k
R50 m4_2 m4_3 1k
R51 m4_3 m5_3 1k
R52 m4_3 m4_4 1k
R53 m4_4 m5_4 1k
R54 m4_4 m4_5 1k
R55 m4_5 m5_5 1k
R56 m5_0 m5_1 1k
R57 m5_1 m5_2 1k
R58 m5_2 m5_3 1k
R59 m5_3 m5_4 1k
R60 m5_4 m5_5 1k
R61 VDD m0_0 1k
R62 m5_5 VSS 1k
XMN1 y x VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 y x VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN2 x y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP2 x y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
