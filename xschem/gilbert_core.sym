v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 7 -140 -100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 120 -60 140 -60 {}
L 7 120 -20 140 -20 {}
L 7 0 -160 0 -140 {}
L 7 0 140 0 160 {}
L 7 -140 100 -120 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=OUTP dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTN dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=LOP dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=LON dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=RFP dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=RFN dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=TAIL dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 0 -180 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
T {OUTP} 115 -70 0 1 0.2 0.2 {}
T {OUTN} 115 -30 0 1 0.2 0.2 {}
T {LOP} -115 -110 0 0 0.2 0.2 {}
T {LON} -115 -70 0 0 0.2 0.2 {}
T {RFP} -115 10 0 0 0.2 0.2 {}
T {RFN} -115 50 0 0 0.2 0.2 {}
T {TAIL} -115 90 0 0 0.2 0.2 {}
