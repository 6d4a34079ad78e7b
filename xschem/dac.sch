v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MU3_1
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=U3_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MC3_1
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=G3}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=U3_1}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=U3_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MU3_2
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=U3_2}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MC3_2
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=G3}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=U3_2}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=U3_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MU3_3
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=U3_3}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MC3_3
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=G3}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=U3_3}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=U3_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MU3_4
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=U3_4}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MC3_4
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=U3_4}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=U3_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MU3_5
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l33 sig_type=std_logic lab=U3_5}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1620 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MC3_5
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 1 {name=l37 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1820 -30 0 1 {name=l39 sig_type=std_logic lab=U3_5}
C {lab_pin.sym} 1820 0 0 1 {name=l40 sig_type=std_logic lab=U3_5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MU3_6
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l41 sig_type=std_logic lab=U3_6}
C {lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 20 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MC3_6
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=l45 sig_type=std_logic lab=G3}
C {lab_pin.sym} 180 200 0 0 {name=l46 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 170 0 1 {name=l47 sig_type=std_logic lab=U3_6}
C {lab_pin.sym} 220 200 0 1 {name=l48 sig_type=std_logic lab=U3_6}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MU3_7
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 1 {name=l49 sig_type=std_logic lab=U3_7}
C {lab_pin.sym} 380 200 0 0 {name=l50 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 420 170 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MC3_7
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l53 sig_type=std_logic lab=G3}
C {lab_pin.sym} 580 200 0 0 {name=l54 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 170 0 1 {name=l55 sig_type=std_logic lab=U3_7}
C {lab_pin.sym} 620 200 0 1 {name=l56 sig_type=std_logic lab=U3_7}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MU3_8
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l57 sig_type=std_logic lab=U3_8}
C {lab_pin.sym} 780 200 0 0 {name=l58 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 820 170 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MC3_8
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 1 {name=l61 sig_type=std_logic lab=G3}
C {lab_pin.sym} 980 200 0 0 {name=l62 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1020 170 0 1 {name=l63 sig_type=std_logic lab=U3_8}
C {lab_pin.sym} 1020 200 0 1 {name=l64 sig_type=std_logic lab=U3_8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MW3
l=4e-07
w=2.2035e-05
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l65 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 1220 170 0 1 {name=l67 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1220 200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MX3
l=4e-07
w=2.2035e-05
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 230 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l70 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1420 170 0 1 {name=l71 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1420 200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MU2_1
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 1 {name=l73 sig_type=std_logic lab=U2_1}
C {lab_pin.sym} 1580 200 0 0 {name=l74 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1620 170 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MC2_1
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 1 {name=l77 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1780 200 0 0 {name=l78 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1820 170 0 1 {name=l79 sig_type=std_logic lab=U2_1}
C {lab_pin.sym} 1820 200 0 1 {name=l80 sig_type=std_logic lab=U2_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MU2_2
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l81 sig_type=std_logic lab=U2_2}
C {lab_pin.sym} -20 400 0 0 {name=l82 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 20 370 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MC2_2
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 1 {name=l85 sig_type=std_logic lab=G2}
C {lab_pin.sym} 180 400 0 0 {name=l86 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 370 0 1 {name=l87 sig_type=std_logic lab=U2_2}
C {lab_pin.sym} 220 400 0 1 {name=l88 sig_type=std_logic lab=U2_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MU2_3
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 1 {name=l89 sig_type=std_logic lab=U2_3}
C {lab_pin.sym} 380 400 0 0 {name=l90 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 420 370 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MC2_3
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 1 {name=l93 sig_type=std_logic lab=G2}
C {lab_pin.sym} 580 400 0 0 {name=l94 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 370 0 1 {name=l95 sig_type=std_logic lab=U2_3}
C {lab_pin.sym} 620 400 0 1 {name=l96 sig_type=std_logic lab=U2_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MU2_4
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 1 {name=l97 sig_type=std_logic lab=U2_4}
C {lab_pin.sym} 780 400 0 0 {name=l98 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 820 370 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MC2_4
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 1 {name=l101 sig_type=std_logic lab=G2}
C {lab_pin.sym} 980 400 0 0 {name=l102 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1020 370 0 1 {name=l103 sig_type=std_logic lab=U2_4}
C {lab_pin.sym} 1020 400 0 1 {name=l104 sig_type=std_logic lab=U2_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MW2
l=4e-07
w=1.102e-05
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 1 {name=l105 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1180 400 0 0 {name=l106 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 1220 370 0 1 {name=l107 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1220 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MX2
l=4e-07
w=1.102e-05
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 430 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l110 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1420 370 0 1 {name=l111 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1420 400 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MU1_1
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 430 0 1 {name=l113 sig_type=std_logic lab=U1_1}
C {lab_pin.sym} 1580 400 0 0 {name=l114 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 1620 370 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MC1_1
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 430 0 1 {name=l117 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1780 400 0 0 {name=l118 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1820 370 0 1 {name=l119 sig_type=std_logic lab=U1_1}
C {lab_pin.sym} 1820 400 0 1 {name=l120 sig_type=std_logic lab=U1_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MU1_2
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l121 sig_type=std_logic lab=U1_2}
C {lab_pin.sym} -20 600 0 0 {name=l122 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 20 570 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MC1_2
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 1 {name=l125 sig_type=std_logic lab=G1}
C {lab_pin.sym} 180 600 0 0 {name=l126 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 570 0 1 {name=l127 sig_type=std_logic lab=U1_2}
C {lab_pin.sym} 220 600 0 1 {name=l128 sig_type=std_logic lab=U1_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MW1
l=4e-07
w=5.51e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=l129 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 380 600 0 0 {name=l130 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 420 570 0 1 {name=l131 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MX1
l=4e-07
w=5.51e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l134 sig_type=std_logic lab=D1}
C {lab_pin.sym} 620 570 0 1 {name=l135 sig_type=std_logic lab=G1}
C {lab_pin.sym} 620 600 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MU0_1
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 1 {name=l137 sig_type=std_logic lab=U0_1}
C {lab_pin.sym} 780 600 0 0 {name=l138 sig_type=std_logic lab=DACG}
C {lab_pin.sym} 820 570 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MC0_1
l=1e-06
w=4.17e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l141 sig_type=std_logic lab=G0}
C {lab_pin.sym} 980 600 0 0 {name=l142 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1020 570 0 1 {name=l143 sig_type=std_logic lab=U0_1}
C {lab_pin.sym} 1020 600 0 1 {name=l144 sig_type=std_logic lab=U0_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MW0
l=4e-07
w=2.755e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 1 {name=l145 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1180 600 0 0 {name=l146 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 1220 570 0 1 {name=l147 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1220 600 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MX0
l=4e-07
w=2.755e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 630 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 600 0 0 {name=l150 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1420 570 0 1 {name=l151 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1420 600 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MSP
l=4e-07
w=4.1325e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 630 0 1 {name=l153 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 600 0 0 {name=l154 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1620 570 0 1 {name=l155 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1620 600 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MSN
l=4e-07
w=4.1325e-05
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 630 0 1 {name=l157 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1780 600 0 0 {name=l158 sig_type=std_logic lab=D4B}
C {lab_pin.sym} 1820 570 0 1 {name=l159 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1820 600 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MIP4
l=5e-07
w=2e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 1 {name=l161 sig_type=std_logic lab=D4B}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=D4}
C {lab_pin.sym} 20 770 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MIN4
l=5e-07
w=1e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 1 {name=l165 sig_type=std_logic lab=D4B}
C {lab_pin.sym} 180 800 0 0 {name=l166 sig_type=std_logic lab=D4}
C {lab_pin.sym} 220 830 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MIP3
l=5e-07
w=2e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 830 0 1 {name=l169 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 380 800 0 0 {name=l170 sig_type=std_logic lab=D3}
C {lab_pin.sym} 420 770 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MIN3
l=5e-07
w=1e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 1 {name=l173 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 580 800 0 0 {name=l174 sig_type=std_logic lab=D3}
C {lab_pin.sym} 620 830 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MIP2
l=5e-07
w=2e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 830 0 1 {name=l177 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 780 800 0 0 {name=l178 sig_type=std_logic lab=D2}
C {lab_pin.sym} 820 770 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MIN2
l=5e-07
w=1e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 1 {name=l181 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 980 800 0 0 {name=l182 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1020 830 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MIP1
l=5e-07
w=2e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 830 0 1 {name=l185 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1180 800 0 0 {name=l186 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 770 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 800 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MIN1
l=5e-07
w=1e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 770 0 1 {name=l189 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 1380 800 0 0 {name=l190 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1420 830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MIP0
l=5e-07
w=2e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 830 0 1 {name=l193 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 1580 800 0 0 {name=l194 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1620 770 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 800 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MIN0
l=5e-07
w=1e-06
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 1 {name=l197 sig_type=std_logic lab=D0B}
C {lab_pin.sym} 1780 800 0 0 {name=l198 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1820 830 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MCB
l=2e-06
w=5.875e-06
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 1 {name=l201 sig_type=std_logic lab=VC}
C {lab_pin.sym} -20 1000 0 0 {name=l202 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 970 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RCB_1
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 970 0 1 {name=l205 sig_type=std_logic lab=VC}
C {lab_pin.sym} 200 1030 0 1 {name=l206 sig_type=std_logic lab=RCB_1}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RCB_2
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 970 0 1 {name=l207 sig_type=std_logic lab=RCB_1}
C {lab_pin.sym} 400 1030 0 1 {name=l208 sig_type=std_logic lab=RCB_2}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RCB_3
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 970 0 1 {name=l209 sig_type=std_logic lab=RCB_2}
C {lab_pin.sym} 600 1030 0 1 {name=l210 sig_type=std_logic lab=RCB_3}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RCB_4
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 970 0 1 {name=l211 sig_type=std_logic lab=RCB_3}
C {lab_pin.sym} 800 1030 0 1 {name=l212 sig_type=std_logic lab=RCB_4}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RCB_5
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 970 0 1 {name=l213 sig_type=std_logic lab=RCB_4}
C {lab_pin.sym} 1000 1030 0 1 {name=l214 sig_type=std_logic lab=RCB_5}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RCB_6
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 970 0 1 {name=l215 sig_type=std_logic lab=RCB_5}
C {lab_pin.sym} 1200 1030 0 1 {name=l216 sig_type=std_logic lab=RCB_6}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RCB_7
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 970 0 1 {name=l217 sig_type=std_logic lab=RCB_6}
C {lab_pin.sym} 1400 1030 0 1 {name=l218 sig_type=std_logic lab=RCB_7}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RCB_8
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 970 0 1 {name=l219 sig_type=std_logic lab=RCB_7}
C {lab_pin.sym} 1600 1030 0 1 {name=l220 sig_type=std_logic lab=RCB_8}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RCB_9
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 970 0 1 {name=l221 sig_type=std_logic lab=RCB_8}
C {lab_pin.sym} 1800 1030 0 1 {name=l222 sig_type=std_logic lab=RCB_9}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RCB_10
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 1 {name=l223 sig_type=std_logic lab=RCB_9}
C {lab_pin.sym} 0 1230 0 1 {name=l224 sig_type=std_logic lab=RCB_10}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RCB_11
w=5e-07
l=3.792e-05
model=rppd
body=VDD
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 1170 0 1 {name=l225 sig_type=std_logic lab=RCB_10}
C {lab_pin.sym} 200 1230 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MUD1
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1170 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MUD2
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1230 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1170 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1200 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MUD3
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1230 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1170 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 1 {name=l238 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MUD4
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1230 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1170 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1200 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MUD5
l=2e-06
w=5.007e-05
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1170 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=DACG}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 -60 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 0 0 0 {name=p6 lab=D4}
C {iopin.sym} -300 60 0 0 {name=p7 lab=D3}
C {iopin.sym} -300 120 0 0 {name=p8 lab=D2}
C {iopin.sym} -300 180 0 0 {name=p9 lab=D1}
C {iopin.sym} -300 240 0 0 {name=p10 lab=D0}
T {dac of rx_mixer: 15 sg13_hv_pmos units in groups 8, 4, 2, 1 under cascodes, a magnitude and a dump switch a group, sign switches to OUTP and OUTN.} -300 -460 0 0 0 0.4 0.4 {}
T {Written by `lean-bias size bias --spec specs/rx_mixer_2g4.yaml --legs tail,dac,cmfb --ripple 1MHz` from sizing/dac.yaml; change the spec, not this file.} -300 -500 0 0 0 0.4 0.4 {}
