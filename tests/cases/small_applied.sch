v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=OUT}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R1
w=2e-06
l="6.675e-06"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=R2 w="4e-06" l=2.935e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=C1
model=cap_cmim
w=2.577e-05
l=2.577e-05
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C2 model=cap_cmim w=1e-05 l=2e-05 m=1 spiceprefix=X}
T {A text that looks like an instance:
C \{sg13g2_pr/rppd.sym\} 0 0 0 0 \{name=RX w=1 l=1 b=0\}} 0 -400 0 0 0.4 0.4 {}
