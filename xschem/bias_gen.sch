v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=NG}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=NG}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=NG}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1
w=5e-07
l=1.6915e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 30 0 1 {name=l22 sig_type=std_logic lab=C}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2A_1
w=5e-07
l=3.484e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 1 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 1200 30 0 1 {name=l24 sig_type=std_logic lab=R2A_1}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2A_2
w=5e-07
l=3.484e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 0 1 {name=l25 sig_type=std_logic lab=R2A_1}
C {lab_pin.sym} 1400 30 0 1 {name=l26 sig_type=std_logic lab=R2A_2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2A_3
w=5e-07
l=3.484e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -30 0 1 {name=l27 sig_type=std_logic lab=R2A_2}
C {lab_pin.sym} 1600 30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2B_1
w=5e-07
l=3.484e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -30 0 1 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 1800 30 0 1 {name=l30 sig_type=std_logic lab=R2B_1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2B_2
w=5e-07
l=3.484e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 1 {name=l31 sig_type=std_logic lab=R2B_1}
C {lab_pin.sym} 0 230 0 1 {name=l32 sig_type=std_logic lab=R2B_2}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R2B_3
w=5e-07
l=3.484e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 170 0 1 {name=l33 sig_type=std_logic lab=R2B_2}
C {lab_pin.sym} 200 230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 170 0 1 {name=l35 sig_type=std_logic lab=C}
C {lab_pin.sym} 380 200 0 0 {name=l36 sig_type=std_logic lab=C}
C {lab_pin.sym} 420 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 170 0 1 {name=l39 sig_type=std_logic lab=C}
C {lab_pin.sym} 580 200 0 0 {name=l40 sig_type=std_logic lab=C}
C {lab_pin.sym} 620 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q2C
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 170 0 1 {name=l43 sig_type=std_logic lab=C}
C {lab_pin.sym} 780 200 0 0 {name=l44 sig_type=std_logic lab=C}
C {lab_pin.sym} 820 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q2D
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 170 0 1 {name=l47 sig_type=std_logic lab=C}
C {lab_pin.sym} 980 200 0 0 {name=l48 sig_type=std_logic lab=C}
C {lab_pin.sym} 1020 230 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q2E
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 170 0 1 {name=l51 sig_type=std_logic lab=C}
C {lab_pin.sym} 1180 200 0 0 {name=l52 sig_type=std_logic lab=C}
C {lab_pin.sym} 1220 230 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Q2F
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 170 0 1 {name=l55 sig_type=std_logic lab=C}
C {lab_pin.sym} 1380 200 0 0 {name=l56 sig_type=std_logic lab=C}
C {lab_pin.sym} 1420 230 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q2G
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 170 0 1 {name=l59 sig_type=std_logic lab=C}
C {lab_pin.sym} 1580 200 0 0 {name=l60 sig_type=std_logic lab=C}
C {lab_pin.sym} 1620 230 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Q2H
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1820 170 0 1 {name=l63 sig_type=std_logic lab=C}
C {lab_pin.sym} 1780 200 0 0 {name=l64 sig_type=std_logic lab=C}
C {lab_pin.sym} 1820 230 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1
l=1e-06
w=2e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l67 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 400 0 0 {name=l68 sig_type=std_logic lab=SU}
C {lab_pin.sym} 20 430 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MS2
l=2e-05
w=5e-07
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=SU}
C {lab_pin.sym} 180 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 370 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MS3
l=1e-06
w=4e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l75 sig_type=std_logic lab=SU}
C {lab_pin.sym} 380 400 0 0 {name=l76 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 430 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPT
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 1 {name=l79 sig_type=std_logic lab=NT}
C {lab_pin.sym} 580 400 0 0 {name=l80 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 370 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNTD
l=2e-06
w=7.95e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 1 {name=l83 sig_type=std_logic lab=NT}
C {lab_pin.sym} 780 400 0 0 {name=l84 sig_type=std_logic lab=NT}
C {lab_pin.sym} 820 430 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MNT
l=2e-06
w=0.00055972
ng=56
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=l87 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 980 400 0 0 {name=l88 sig_type=std_logic lab=NTF}
C {lab_pin.sym} 1020 430 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RFTAIL_1
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 370 0 1 {name=l91 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1200 430 0 1 {name=l92 sig_type=std_logic lab=RFTAIL_1}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RFTAIL_2
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 370 0 1 {name=l93 sig_type=std_logic lab=RFTAIL_1}
C {lab_pin.sym} 1400 430 0 1 {name=l94 sig_type=std_logic lab=RFTAIL_2}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RFTAIL_3
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 370 0 1 {name=l95 sig_type=std_logic lab=RFTAIL_2}
C {lab_pin.sym} 1600 430 0 1 {name=l96 sig_type=std_logic lab=RFTAIL_3}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RFTAIL_4
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 370 0 1 {name=l97 sig_type=std_logic lab=RFTAIL_3}
C {lab_pin.sym} 1800 430 0 1 {name=l98 sig_type=std_logic lab=RFTAIL_4}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RFTAIL_5
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 570 0 1 {name=l99 sig_type=std_logic lab=RFTAIL_4}
C {lab_pin.sym} 0 630 0 1 {name=l100 sig_type=std_logic lab=RFTAIL_5}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RFTAIL_6
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 570 0 1 {name=l101 sig_type=std_logic lab=RFTAIL_5}
C {lab_pin.sym} 200 630 0 1 {name=l102 sig_type=std_logic lab=RFTAIL_6}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RFTAIL_7
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 570 0 1 {name=l103 sig_type=std_logic lab=RFTAIL_6}
C {lab_pin.sym} 400 630 0 1 {name=l104 sig_type=std_logic lab=RFTAIL_7}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RFTAIL_8
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 570 0 1 {name=l105 sig_type=std_logic lab=RFTAIL_7}
C {lab_pin.sym} 600 630 0 1 {name=l106 sig_type=std_logic lab=RFTAIL_8}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RFTAIL_9
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 570 0 1 {name=l107 sig_type=std_logic lab=RFTAIL_8}
C {lab_pin.sym} 800 630 0 1 {name=l108 sig_type=std_logic lab=RFTAIL_9}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RFTAIL_10
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 570 0 1 {name=l109 sig_type=std_logic lab=RFTAIL_9}
C {lab_pin.sym} 1000 630 0 1 {name=l110 sig_type=std_logic lab=RFTAIL_10}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RFTAIL_11
w=5e-07
l=3.6865e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 570 0 1 {name=l111 sig_type=std_logic lab=RFTAIL_10}
C {lab_pin.sym} 1200 630 0 1 {name=l112 sig_type=std_logic lab=NTF}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CFTAIL1
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 570 0 1 {name=l113 sig_type=std_logic lab=NTF}
C {lab_pin.sym} 1400 630 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPD
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 1 {name=l115 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1580 600 0 0 {name=l116 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 570 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MNDD
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 1 {name=l119 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1780 600 0 0 {name=l120 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1820 630 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNDS
l=2e-06
w=1.404e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l123 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 800 0 0 {name=l124 sig_type=std_logic lab=ND}
C {lab_pin.sym} 20 830 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MPDD
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 830 0 1 {name=l127 sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 800 0 0 {name=l128 sig_type=std_logic lab=DP}
C {lab_pin.sym} 220 770 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RFDAC_1
w=5e-07
l=3.888e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 770 0 1 {name=l131 sig_type=std_logic lab=DP}
C {lab_pin.sym} 400 830 0 1 {name=l132 sig_type=std_logic lab=RFDAC_1}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RFDAC_2
w=5e-07
l=3.888e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 770 0 1 {name=l133 sig_type=std_logic lab=RFDAC_1}
C {lab_pin.sym} 600 830 0 1 {name=l134 sig_type=std_logic lab=DACG}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CFDAC1
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 770 0 1 {name=l135 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 800 830 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CFDAC2
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 770 0 1 {name=l137 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1000 830 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CFDAC3
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 770 0 1 {name=l139 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1200 830 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CFDAC4
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 770 0 1 {name=l141 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1400 830 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CFDAC5
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 770 0 1 {name=l143 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1600 830 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CFDAC6
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 770 0 1 {name=l145 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1800 830 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CFDAC7
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 970 0 1 {name=l147 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 0 1030 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPC
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1030 0 1 {name=l149 sig_type=std_logic lab=NC}
C {lab_pin.sym} 180 1000 0 0 {name=l150 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 970 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1000 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MNCD
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 1 {name=l153 sig_type=std_logic lab=NC}
C {lab_pin.sym} 380 1000 0 0 {name=l154 sig_type=std_logic lab=NC}
C {lab_pin.sym} 420 1030 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNCS
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=l157 sig_type=std_logic lab=CR}
C {lab_pin.sym} 580 1000 0 0 {name=l158 sig_type=std_logic lab=NC}
C {lab_pin.sym} 620 1030 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNCI
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 1 {name=l161 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 780 1000 0 0 {name=l162 sig_type=std_logic lab=NC}
C {lab_pin.sym} 820 1030 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RDROP_1
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 970 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 1030 0 1 {name=l166 sig_type=std_logic lab=RDROP_1}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RDROP_2
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 970 0 1 {name=l167 sig_type=std_logic lab=RDROP_1}
C {lab_pin.sym} 1200 1030 0 1 {name=l168 sig_type=std_logic lab=RDROP_2}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RDROP_3
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 970 0 1 {name=l169 sig_type=std_logic lab=RDROP_2}
C {lab_pin.sym} 1400 1030 0 1 {name=l170 sig_type=std_logic lab=RDROP_3}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RDROP_4
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 970 0 1 {name=l171 sig_type=std_logic lab=RDROP_3}
C {lab_pin.sym} 1600 1030 0 1 {name=l172 sig_type=std_logic lab=RDROP_4}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RDROP_5
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 970 0 1 {name=l173 sig_type=std_logic lab=RDROP_4}
C {lab_pin.sym} 1800 1030 0 1 {name=l174 sig_type=std_logic lab=RDROP_5}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RDROP_6
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 1 {name=l175 sig_type=std_logic lab=RDROP_5}
C {lab_pin.sym} 0 1230 0 1 {name=l176 sig_type=std_logic lab=RDROP_6}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RDROP_7
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1170 0 1 {name=l177 sig_type=std_logic lab=RDROP_6}
C {lab_pin.sym} 200 1230 0 1 {name=l178 sig_type=std_logic lab=RDROP_7}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RDROP_8
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1170 0 1 {name=l179 sig_type=std_logic lab=RDROP_7}
C {lab_pin.sym} 400 1230 0 1 {name=l180 sig_type=std_logic lab=RDROP_8}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RDROP_9
w=2e-06
l=3.606e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1170 0 1 {name=l181 sig_type=std_logic lab=RDROP_8}
C {lab_pin.sym} 600 1230 0 1 {name=l182 sig_type=std_logic lab=CR}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RFCMFB_1
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1170 0 1 {name=l183 sig_type=std_logic lab=CR}
C {lab_pin.sym} 800 1230 0 1 {name=l184 sig_type=std_logic lab=RFCMFB_1}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RFCMFB_2
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1170 0 1 {name=l185 sig_type=std_logic lab=RFCMFB_1}
C {lab_pin.sym} 1000 1230 0 1 {name=l186 sig_type=std_logic lab=RFCMFB_2}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RFCMFB_3
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1170 0 1 {name=l187 sig_type=std_logic lab=RFCMFB_2}
C {lab_pin.sym} 1200 1230 0 1 {name=l188 sig_type=std_logic lab=RFCMFB_3}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RFCMFB_4
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 1170 0 1 {name=l189 sig_type=std_logic lab=RFCMFB_3}
C {lab_pin.sym} 1400 1230 0 1 {name=l190 sig_type=std_logic lab=RFCMFB_4}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RFCMFB_5
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1170 0 1 {name=l191 sig_type=std_logic lab=RFCMFB_4}
C {lab_pin.sym} 1600 1230 0 1 {name=l192 sig_type=std_logic lab=RFCMFB_5}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RFCMFB_6
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1170 0 1 {name=l193 sig_type=std_logic lab=RFCMFB_5}
C {lab_pin.sym} 1800 1230 0 1 {name=l194 sig_type=std_logic lab=RFCMFB_6}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RFCMFB_7
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1370 0 1 {name=l195 sig_type=std_logic lab=RFCMFB_6}
C {lab_pin.sym} 0 1430 0 1 {name=l196 sig_type=std_logic lab=RFCMFB_7}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RFCMFB_8
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1370 0 1 {name=l197 sig_type=std_logic lab=RFCMFB_7}
C {lab_pin.sym} 200 1430 0 1 {name=l198 sig_type=std_logic lab=RFCMFB_8}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RFCMFB_9
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1370 0 1 {name=l199 sig_type=std_logic lab=RFCMFB_8}
C {lab_pin.sym} 400 1430 0 1 {name=l200 sig_type=std_logic lab=RFCMFB_9}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RFCMFB_10
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1370 0 1 {name=l201 sig_type=std_logic lab=RFCMFB_9}
C {lab_pin.sym} 600 1430 0 1 {name=l202 sig_type=std_logic lab=RFCMFB_10}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=RFCMFB_11
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1370 0 1 {name=l203 sig_type=std_logic lab=RFCMFB_10}
C {lab_pin.sym} 800 1430 0 1 {name=l204 sig_type=std_logic lab=RFCMFB_11}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=RFCMFB_12
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1370 0 1 {name=l205 sig_type=std_logic lab=RFCMFB_11}
C {lab_pin.sym} 1000 1430 0 1 {name=l206 sig_type=std_logic lab=RFCMFB_12}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RFCMFB_13
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1370 0 1 {name=l207 sig_type=std_logic lab=RFCMFB_12}
C {lab_pin.sym} 1200 1430 0 1 {name=l208 sig_type=std_logic lab=RFCMFB_13}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=RFCMFB_14
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 1370 0 1 {name=l209 sig_type=std_logic lab=RFCMFB_13}
C {lab_pin.sym} 1400 1430 0 1 {name=l210 sig_type=std_logic lab=RFCMFB_14}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=RFCMFB_15
w=5e-07
l=3.98e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1370 0 1 {name=l211 sig_type=std_logic lab=RFCMFB_14}
C {lab_pin.sym} 1600 1430 0 1 {name=l212 sig_type=std_logic lab=CMREF}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CFCMFB1
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 1370 0 1 {name=l213 sig_type=std_logic lab=CMREF}
C {lab_pin.sym} 1800 1430 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPLX
l=2e-06
w=0.00012389
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 1 {name=l215 sig_type=std_logic lab=XL}
C {lab_pin.sym} -20 1600 0 0 {name=l216 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1570 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MPLN
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1630 0 1 {name=l219 sig_type=std_logic lab=NL}
C {lab_pin.sym} 180 1600 0 0 {name=l220 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 1570 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1600 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MPLS
l=2e-06
w=6.881e-05
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1630 0 1 {name=l223 sig_type=std_logic lab=VBLO}
C {lab_pin.sym} 380 1600 0 0 {name=l224 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 1570 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1600 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RLSET_1
w=5e-07
l=3.9595e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1570 0 1 {name=l227 sig_type=std_logic lab=XL}
C {lab_pin.sym} 600 1630 0 1 {name=l228 sig_type=std_logic lab=RLSET_1}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=RLSET_2
w=5e-07
l=3.9595e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1570 0 1 {name=l229 sig_type=std_logic lab=RLSET_1}
C {lab_pin.sym} 800 1630 0 1 {name=l230 sig_type=std_logic lab=RLSET_2}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=RLSET_3
w=5e-07
l=3.9595e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1570 0 1 {name=l231 sig_type=std_logic lab=RLSET_2}
C {lab_pin.sym} 1000 1630 0 1 {name=l232 sig_type=std_logic lab=RLSET_3}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RLSET_4
w=5e-07
l=3.9595e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1570 0 1 {name=l233 sig_type=std_logic lab=RLSET_3}
C {lab_pin.sym} 1200 1630 0 1 {name=l234 sig_type=std_logic lab=RLSET_4}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RLSET_5
w=5e-07
l=3.9595e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 1570 0 1 {name=l235 sig_type=std_logic lab=RLSET_4}
C {lab_pin.sym} 1400 1630 0 1 {name=l236 sig_type=std_logic lab=RLSET_5}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=RLSET_6
w=5e-07
l=3.9595e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1570 0 1 {name=l237 sig_type=std_logic lab=RLSET_5}
C {lab_pin.sym} 1600 1630 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1600 0 0 {name=MNLD
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1570 0 1 {name=l239 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1780 1600 0 0 {name=l240 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1820 1630 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1600 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNLR
l=2e-06
w=2.052e-05
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l243 sig_type=std_logic lab=GL}
C {lab_pin.sym} -20 1800 0 0 {name=l244 sig_type=std_logic lab=NL}
C {lab_pin.sym} 20 1830 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MPLR
l=1e-06
w=5.661e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1830 0 1 {name=l247 sig_type=std_logic lab=GL}
C {lab_pin.sym} 180 1800 0 0 {name=l248 sig_type=std_logic lab=GL}
C {lab_pin.sym} 220 1770 0 1 {name=l249 sig_type=std_logic lab=XL}
C {lab_pin.sym} 220 1800 0 1 {name=l250 sig_type=std_logic lab=XL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPLF
l=1e-06
w=5.661e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1830 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1800 0 0 {name=l252 sig_type=std_logic lab=GLF}
C {lab_pin.sym} 420 1770 0 1 {name=l253 sig_type=std_logic lab=VBLO}
C {lab_pin.sym} 420 1800 0 1 {name=l254 sig_type=std_logic lab=VBLO}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RFVBLO_1
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1770 0 1 {name=l255 sig_type=std_logic lab=GL}
C {lab_pin.sym} 600 1830 0 1 {name=l256 sig_type=std_logic lab=RFVBLO_1}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RFVBLO_2
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1770 0 1 {name=l257 sig_type=std_logic lab=RFVBLO_1}
C {lab_pin.sym} 800 1830 0 1 {name=l258 sig_type=std_logic lab=RFVBLO_2}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RFVBLO_3
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1770 0 1 {name=l259 sig_type=std_logic lab=RFVBLO_2}
C {lab_pin.sym} 1000 1830 0 1 {name=l260 sig_type=std_logic lab=RFVBLO_3}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RFVBLO_4
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1770 0 1 {name=l261 sig_type=std_logic lab=RFVBLO_3}
C {lab_pin.sym} 1200 1830 0 1 {name=l262 sig_type=std_logic lab=RFVBLO_4}
C {sg13g2_pr/rppd.sym} 1400 1800 0 0 {name=RFVBLO_5
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 1770 0 1 {name=l263 sig_type=std_logic lab=RFVBLO_4}
C {lab_pin.sym} 1400 1830 0 1 {name=l264 sig_type=std_logic lab=RFVBLO_5}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RFVBLO_6
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 1770 0 1 {name=l265 sig_type=std_logic lab=RFVBLO_5}
C {lab_pin.sym} 1600 1830 0 1 {name=l266 sig_type=std_logic lab=RFVBLO_6}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RFVBLO_7
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 1770 0 1 {name=l267 sig_type=std_logic lab=RFVBLO_6}
C {lab_pin.sym} 1800 1830 0 1 {name=l268 sig_type=std_logic lab=RFVBLO_7}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RFVBLO_8
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1970 0 1 {name=l269 sig_type=std_logic lab=RFVBLO_7}
C {lab_pin.sym} 0 2030 0 1 {name=l270 sig_type=std_logic lab=RFVBLO_8}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=RFVBLO_9
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1970 0 1 {name=l271 sig_type=std_logic lab=RFVBLO_8}
C {lab_pin.sym} 200 2030 0 1 {name=l272 sig_type=std_logic lab=RFVBLO_9}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=RFVBLO_10
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1970 0 1 {name=l273 sig_type=std_logic lab=RFVBLO_9}
C {lab_pin.sym} 400 2030 0 1 {name=l274 sig_type=std_logic lab=RFVBLO_10}
C {sg13g2_pr/rppd.sym} 600 2000 0 0 {name=RFVBLO_11
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1970 0 1 {name=l275 sig_type=std_logic lab=RFVBLO_10}
C {lab_pin.sym} 600 2030 0 1 {name=l276 sig_type=std_logic lab=RFVBLO_11}
C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=RFVBLO_12
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1970 0 1 {name=l277 sig_type=std_logic lab=RFVBLO_11}
C {lab_pin.sym} 800 2030 0 1 {name=l278 sig_type=std_logic lab=RFVBLO_12}
C {sg13g2_pr/rppd.sym} 1000 2000 0 0 {name=RFVBLO_13
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 1970 0 1 {name=l279 sig_type=std_logic lab=RFVBLO_12}
C {lab_pin.sym} 1000 2030 0 1 {name=l280 sig_type=std_logic lab=RFVBLO_13}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=RFVBLO_14
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1970 0 1 {name=l281 sig_type=std_logic lab=RFVBLO_13}
C {lab_pin.sym} 1200 2030 0 1 {name=l282 sig_type=std_logic lab=RFVBLO_14}
C {sg13g2_pr/rppd.sym} 1400 2000 0 0 {name=RFVBLO_15
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 1970 0 1 {name=l283 sig_type=std_logic lab=RFVBLO_14}
C {lab_pin.sym} 1400 2030 0 1 {name=l284 sig_type=std_logic lab=GLF}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=CFVBLO1
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 1970 0 1 {name=l285 sig_type=std_logic lab=GLF}
C {lab_pin.sym} 1600 2030 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2000 0 0 {name=MPRX
l=2e-06
w=0.00012389
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2030 0 1 {name=l287 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1780 2000 0 0 {name=l288 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 1970 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2000 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MPRN
l=2e-06
w=5.505e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2230 0 1 {name=l291 sig_type=std_logic lab=NR}
C {lab_pin.sym} -20 2200 0 0 {name=l292 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 2170 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l294 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2200 0 0 {name=MPRS
l=2e-06
w=6.881e-05
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 2230 0 1 {name=l295 sig_type=std_logic lab=VBRF}
C {lab_pin.sym} 180 2200 0 0 {name=l296 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 2170 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2200 0 1 {name=l298 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 400 2200 0 0 {name=RRSET_1
w=5e-07
l=3.276e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 2170 0 1 {name=l299 sig_type=std_logic lab=XR}
C {lab_pin.sym} 400 2230 0 1 {name=l300 sig_type=std_logic lab=RRSET_1}
C {sg13g2_pr/rppd.sym} 600 2200 0 0 {name=RRSET_2
w=5e-07
l=3.276e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 2170 0 1 {name=l301 sig_type=std_logic lab=RRSET_1}
C {lab_pin.sym} 600 2230 0 1 {name=l302 sig_type=std_logic lab=RRSET_2}
C {sg13g2_pr/rppd.sym} 800 2200 0 0 {name=RRSET_3
w=5e-07
l=3.276e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 2170 0 1 {name=l303 sig_type=std_logic lab=RRSET_2}
C {lab_pin.sym} 800 2230 0 1 {name=l304 sig_type=std_logic lab=RRSET_3}
C {sg13g2_pr/rppd.sym} 1000 2200 0 0 {name=RRSET_4
w=5e-07
l=3.276e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 2170 0 1 {name=l305 sig_type=std_logic lab=RRSET_3}
C {lab_pin.sym} 1000 2230 0 1 {name=l306 sig_type=std_logic lab=RRSET_4}
C {sg13g2_pr/rppd.sym} 1200 2200 0 0 {name=RRSET_5
w=5e-07
l=3.276e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 2170 0 1 {name=l307 sig_type=std_logic lab=RRSET_4}
C {lab_pin.sym} 1200 2230 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2200 0 0 {name=MNRD
l=2e-06
w=1.642e-05
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 2170 0 1 {name=l309 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1380 2200 0 0 {name=l310 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1420 2230 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2200 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2200 0 0 {name=MNRR
l=2e-06
w=2.052e-05
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2170 0 1 {name=l313 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1580 2200 0 0 {name=l314 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1620 2230 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2200 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=MPRR
l=1e-06
w=5.673e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2230 0 1 {name=l317 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1780 2200 0 0 {name=l318 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1820 2170 0 1 {name=l319 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1820 2200 0 1 {name=l320 sig_type=std_logic lab=XR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPRF
l=1e-06
w=5.673e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2430 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l322 sig_type=std_logic lab=GRF}
C {lab_pin.sym} 20 2370 0 1 {name=l323 sig_type=std_logic lab=VBRF}
C {lab_pin.sym} 20 2400 0 1 {name=l324 sig_type=std_logic lab=VBRF}
C {sg13g2_pr/rppd.sym} 200 2400 0 0 {name=RFVBRF_1
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 2370 0 1 {name=l325 sig_type=std_logic lab=GR}
C {lab_pin.sym} 200 2430 0 1 {name=l326 sig_type=std_logic lab=RFVBRF_1}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RFVBRF_2
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 2370 0 1 {name=l327 sig_type=std_logic lab=RFVBRF_1}
C {lab_pin.sym} 400 2430 0 1 {name=l328 sig_type=std_logic lab=RFVBRF_2}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=RFVBRF_3
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 2370 0 1 {name=l329 sig_type=std_logic lab=RFVBRF_2}
C {lab_pin.sym} 600 2430 0 1 {name=l330 sig_type=std_logic lab=RFVBRF_3}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RFVBRF_4
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 2370 0 1 {name=l331 sig_type=std_logic lab=RFVBRF_3}
C {lab_pin.sym} 800 2430 0 1 {name=l332 sig_type=std_logic lab=RFVBRF_4}
C {sg13g2_pr/rppd.sym} 1000 2400 0 0 {name=RFVBRF_5
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 2370 0 1 {name=l333 sig_type=std_logic lab=RFVBRF_4}
C {lab_pin.sym} 1000 2430 0 1 {name=l334 sig_type=std_logic lab=RFVBRF_5}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=RFVBRF_6
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 2370 0 1 {name=l335 sig_type=std_logic lab=RFVBRF_5}
C {lab_pin.sym} 1200 2430 0 1 {name=l336 sig_type=std_logic lab=RFVBRF_6}
C {sg13g2_pr/rppd.sym} 1400 2400 0 0 {name=RFVBRF_7
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 2370 0 1 {name=l337 sig_type=std_logic lab=RFVBRF_6}
C {lab_pin.sym} 1400 2430 0 1 {name=l338 sig_type=std_logic lab=RFVBRF_7}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RFVBRF_8
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 2370 0 1 {name=l339 sig_type=std_logic lab=RFVBRF_7}
C {lab_pin.sym} 1600 2430 0 1 {name=l340 sig_type=std_logic lab=RFVBRF_8}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RFVBRF_9
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 2370 0 1 {name=l341 sig_type=std_logic lab=RFVBRF_8}
C {lab_pin.sym} 1800 2430 0 1 {name=l342 sig_type=std_logic lab=RFVBRF_9}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RFVBRF_10
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2570 0 1 {name=l343 sig_type=std_logic lab=RFVBRF_9}
C {lab_pin.sym} 0 2630 0 1 {name=l344 sig_type=std_logic lab=RFVBRF_10}
C {sg13g2_pr/rppd.sym} 200 2600 0 0 {name=RFVBRF_11
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 2570 0 1 {name=l345 sig_type=std_logic lab=RFVBRF_10}
C {lab_pin.sym} 200 2630 0 1 {name=l346 sig_type=std_logic lab=RFVBRF_11}
C {sg13g2_pr/rppd.sym} 400 2600 0 0 {name=RFVBRF_12
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 2570 0 1 {name=l347 sig_type=std_logic lab=RFVBRF_11}
C {lab_pin.sym} 400 2630 0 1 {name=l348 sig_type=std_logic lab=RFVBRF_12}
C {sg13g2_pr/rppd.sym} 600 2600 0 0 {name=RFVBRF_13
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 2570 0 1 {name=l349 sig_type=std_logic lab=RFVBRF_12}
C {lab_pin.sym} 600 2630 0 1 {name=l350 sig_type=std_logic lab=RFVBRF_13}
C {sg13g2_pr/rppd.sym} 800 2600 0 0 {name=RFVBRF_14
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 2570 0 1 {name=l351 sig_type=std_logic lab=RFVBRF_13}
C {lab_pin.sym} 800 2630 0 1 {name=l352 sig_type=std_logic lab=RFVBRF_14}
C {sg13g2_pr/rppd.sym} 1000 2600 0 0 {name=RFVBRF_15
w=5e-07
l=3.8805e-05
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 2570 0 1 {name=l353 sig_type=std_logic lab=RFVBRF_14}
C {lab_pin.sym} 1000 2630 0 1 {name=l354 sig_type=std_logic lab=GRF}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=CFVBRF1
model=cap_cmim
w=7e-05
l=7e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 2570 0 1 {name=l355 sig_type=std_logic lab=GRF}
C {lab_pin.sym} 1200 2630 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=DACG}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=CMREF}
C {iopin.sym} -300 0 0 0 {name=p6 lab=CMI}
C {iopin.sym} -300 60 0 0 {name=p7 lab=VBLO}
C {iopin.sym} -300 120 0 0 {name=p8 lab=VBRF}
T {bias_gen of rx_mixer: npn13G2 1:8 reference with its start-up, one PMOS copy of PG a leg, RC filters on the leg gates, sg13_hv_pmos followers with replicas.} -300 -460 0 0 0 0.4 0.4 {}
T {Written by `lean-bias size bias --spec specs/rx_mixer_2g4.yaml --legs tail,dac,cmfb --ripple 1MHz` from sizing/bias_gen.yaml; change the spec, not this file.} -300 -500 0 0 0 0.4 0.4 {}
