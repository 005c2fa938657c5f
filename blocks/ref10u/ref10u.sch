v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror, output and bias copy} 0 -120 0 0 0.4 0.4 {}
T {cascodes} 0 140 0 0 0.4 0.4 {}
T {pair, cascode and cascode bias} 0 340 0 0 0.4 0.4 {}
T {delta-VBE core} 0 900 0 0 0.4 0.4 {}
T {start-up} 880 -120 0 0 0.4 0.4 {}
T {power-down} 1360 -120 0 0 0.4 0.4 {}
C {iopin.sym} -320 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -320 60 0 0 {name=p2 lab=VSS}
C {ipin.sym} -320 120 0 0 {name=p3 lab=EN}
C {iopin.sym} -320 180 0 0 {name=p4 lab=IOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=6u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pm1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 0 0 0 {name=MP2 l=6u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=pm2}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MP3[1:0] l=6u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=pm3}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP4 l=6u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 500 30 0 1 {name=l15 lab=nc}
C {lab_pin.sym} 500 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MPB l=15u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 660 30 0 1 {name=l19 lab=pc}
C {lab_pin.sym} 660 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1C l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=pm1}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=ng}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 200 0 0 {name=MP2C l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l25 lab=pm2}
C {lab_pin.sym} 140 200 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 180 230 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 180 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=MP3C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l29 lab=pm3}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 340 230 0 1 {name=l31 lab=IOUT}
C {lab_pin.sym} 340 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 400 0 0 {name=MN2C l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 140 400 0 0 {name=l34 lab=nc}
C {lab_pin.sym} 180 430 0 1 {name=l35 lab=n2}
C {lab_pin.sym} 180 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN1 l=6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=ng}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=va}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 600 0 0 {name=MN2 l=6u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 570 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 140 600 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 180 630 0 1 {name=l43 lab=vb}
C {lab_pin.sym} 180 600 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 400 0 0 {name=MNB l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l45 lab=nc}
C {lab_pin.sym} 460 400 0 0 {name=l46 lab=nc}
C {lab_pin.sym} 500 430 0 1 {name=l47 lab=nx}
C {lab_pin.sym} 500 400 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=MNA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l49 lab=nx}
C {lab_pin.sym} 460 600 0 0 {name=l50 lab=nx}
C {lab_pin.sym} 500 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 500 600 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=MN5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l53 lab=pc}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=nx}
C {lab_pin.sym} 660 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 660 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q1[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l57 lab=va}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=va}
C {lab_pin.sym} 20 1030 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 1000 0 0 {name=Q2[31:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 970 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 140 1000 0 0 {name=l62 lab=vb}
C {lab_pin.sym} 180 1030 0 1 {name=l63 lab=ve}
C {lab_pin.sym} 180 1000 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=R2A[99:0] w=1e-6 l=10.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 1 {name=l65 lab=va,r2a_[98:0]}
C {lab_pin.sym} 320 1030 0 1 {name=l66 lab=r2a_[98:0],VSS}
C {sg13g2_pr/rppd.sym} 480 1000 0 0 {name=R2B[79:0] w=1e-6 l=10.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 970 0 1 {name=l67 lab=vb,r2b_[78:0]}
C {lab_pin.sym} 480 1030 0 1 {name=l68 lab=r2b_[78:0],VSS}
C {sg13g2_pr/rppd.sym} 640 1000 0 0 {name=R1[9:0] w=1e-6 l=10.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 970 0 1 {name=l69 lab=ve,r1_[8:0]}
C {lab_pin.sym} 640 1030 0 1 {name=l70 lab=r1_[8:0],VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MPS1 l=30u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 900 30 0 1 {name=l73 lab=sb}
C {lab_pin.sym} 900 0 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPS2 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 1060 30 0 1 {name=l77 lab=su}
C {lab_pin.sym} 1060 0 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=MNS1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 860 200 0 0 {name=l80 lab=sb}
C {lab_pin.sym} 900 230 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 900 200 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=MNS2 l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l83 lab=ms}
C {lab_pin.sym} 860 400 0 0 {name=l84 lab=sb}
C {lab_pin.sym} 900 430 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 900 400 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MNS3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=su}
C {lab_pin.sym} 1060 430 0 1 {name=l89 lab=ms}
C {lab_pin.sym} 1060 400 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MNS4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l91 lab=su}
C {lab_pin.sym} 1020 200 0 0 {name=l92 lab=ng}
C {lab_pin.sym} 1060 230 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 0 0 0 {name=MPI l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1340 0 0 0 {name=l96 lab=EN}
C {lab_pin.sym} 1380 30 0 1 {name=l97 lab=enb}
C {lab_pin.sym} 1380 0 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 200 0 0 {name=MNI l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=l99 lab=enb}
C {lab_pin.sym} 1340 200 0 0 {name=l100 lab=EN}
C {lab_pin.sym} 1380 230 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1380 200 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MPD1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1500 0 0 0 {name=l104 lab=EN}
C {lab_pin.sym} 1540 30 0 1 {name=l105 lab=pg}
C {lab_pin.sym} 1540 0 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 200 0 0 {name=MND1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l107 lab=ng}
C {lab_pin.sym} 1500 200 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 1540 230 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1540 200 0 1 {name=l110 lab=VSS}
