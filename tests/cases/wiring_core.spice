* gilbert_core by hand: 5 ohm from each RE to the tail pin, 3 ohm from each RL to VDD
.subckt gilbert_core VDD VSS OUTP OUTN LOP LON RFP RFN TAIL
X1 QEP RFP iep VSS npn13g2 nx=2
X2 QEN RFN ien VSS npn13g2 nx=2
X3 OUTP LOP QEP VSS npn13g2 nx=2
X4 OUTN LON QEP VSS npn13g2 nx=2
X5 OUTP LON QEN VSS npn13g2 nx=2
X6 OUTN LOP QEN VSS npn13g2 nx=2
X7 iep TAIL__a VSS rppd l=2.615u w=4u b=0 postsim=1
X8 ien TAIL__b VSS rppd l=2.615u w=4u b=0 postsim=1
X9 VDD__a OUTP VSS rppd l=6.71u w=2u b=0 postsim=1
X10 VDD__b OUTN VSS rppd l=6.71u w=2u b=0 postsim=1
X11 OUTP VSS cap_cmim l=25.77u w=25.77u
Rw0 TAIL__a TAIL 5
Rw1 TAIL__b TAIL 5
Rw2 VDD__a VDD 3
Rw3 VDD__b VDD 3
Cw0 iep VSS 20f
Cw1 ien VSS 10f
Cw2 iep ien 5f
Cw3 QEP LOP 30f
Cw4 QEN VSS 40f
Cw5 QEP QEN 2f
.ends
