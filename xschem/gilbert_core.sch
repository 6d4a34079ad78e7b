v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q3A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=QEP}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q5A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=LON}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=QEN}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q6A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=QEN}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q4A
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=LON}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=QEP}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QD3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q4B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 170 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=LON}
C {lab_pin.sym} 220 230 0 1 {name=l31 sig_type=std_logic lab=QEP}
C {lab_pin.sym} 220 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q6B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=QEN}
C {lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q5B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 170 0 1 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=LON}
C {lab_pin.sym} 620 230 0 1 {name=l39 sig_type=std_logic lab=QEN}
C {lab_pin.sym} 620 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q3B
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 820 170 0 1 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 820 230 0 1 {name=l43 sig_type=std_logic lab=QEP}
C {lab_pin.sym} 820 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QD4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 170 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QD5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q1A
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 220 370 0 1 {name=l53 sig_type=std_logic lab=QEP}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 220 430 0 1 {name=l55 sig_type=std_logic lab=IEP}
C {lab_pin.sym} 220 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q2A
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 420 370 0 1 {name=l57 sig_type=std_logic lab=QEN}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 420 430 0 1 {name=l59 sig_type=std_logic lab=IEN}
C {lab_pin.sym} 420 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q2B
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 620 370 0 1 {name=l61 sig_type=std_logic lab=QEN}
C {lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=RFN}
C {lab_pin.sym} 620 430 0 1 {name=l63 sig_type=std_logic lab=IEN}
C {lab_pin.sym} 620 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q1B
model=npn13G2
spiceprefix=X
Nx=2
}
C {lab_pin.sym} 820 370 0 1 {name=l65 sig_type=std_logic lab=QEP}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=RFP}
C {lab_pin.sym} 820 430 0 1 {name=l67 sig_type=std_logic lab=IEP}
C {lab_pin.sym} 820 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QD6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 370 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=RL1
w=2e-06
l=6.71e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -280 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -220 0 1 {name=l74 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 300 -250 0 0 {name=RL2
w=2e-06
l=6.71e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -280 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -220 0 1 {name=l76 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 500 650 0 0 {name=RE1
w=4e-06
l=2.57e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 620 0 1 {name=l77 sig_type=std_logic lab=IEP}
C {lab_pin.sym} 500 680 0 1 {name=l78 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} 700 650 0 0 {name=RE2
w=4e-06
l=2.57e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 620 0 1 {name=l79 sig_type=std_logic lab=IEN}
C {lab_pin.sym} 700 680 0 1 {name=l80 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} -100 -250 0 0 {name=RDL1
w=2e-06
l=6.71e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -100 -280 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -220 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=RDL2
w=2e-06
l=6.71e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -280 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -220 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 650 0 0 {name=RDE1
w=4e-06
l=2.57e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 620 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 680 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 650 0 0 {name=RDE2
w=4e-06
l=2.57e-06
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 620 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 680 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=C1
model=cap_cmim
w=2.577e-05
l=2.577e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -280 0 1 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1300 -220 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 -250 0 0 {name=C2
model=cap_cmim
w=2.577e-05
l=2.577e-05
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -280 0 1 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1500 -220 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -60 0 0 {name=p5 lab=LOP}
C {ipin.sym} -300 0 0 0 {name=p6 lab=LON}
C {ipin.sym} -300 60 0 0 {name=p7 lab=RFP}
C {ipin.sym} -300 120 0 0 {name=p8 lab=RFN}
C {iopin.sym} -300 180 0 0 {name=p9 lab=TAIL}
T {Gilbert core of rx_mixer. Quad Q3..Q6: each two npn13G2 units at diagonally opposite places of a 2 x 4 array.} -300 -460 0 0 0.4 0.4 {}
T {Inner nets read by benches: QEP QEN (quad emitters), IEP IEN (input-pair emitters). Device sizes come from sizing/gilbert_core.yaml.} -300 -420 0 0 0.4 0.4 {}
T {The guard ring is drawn without the kit's Substrate marker: the kit's LVS extracts no ptap1, so none is drawn here and every substrate pin is on VSS.} -300 -380 0 0 0.4 0.4 {}
