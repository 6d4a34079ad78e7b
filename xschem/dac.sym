v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 0 120 0 {}
L 4 120 0 120 440 {}
L 4 120 440 -120 440 {}
L 4 -120 440 -120 0 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VDD dir=inout}
T {VDD} -115 32 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VSS dir=inout}
T {VSS} -115 72 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=DACG dir=inout}
T {DACG} -115 112 0 0 0.2 0.2 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=OUTP dir=inout}
T {OUTP} -115 152 0 0 0.2 0.2 {}
L 7 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=OUTN dir=inout}
T {OUTN} -115 192 0 0 0.2 0.2 {}
L 7 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=D4 dir=inout}
T {D4} -115 232 0 0 0.2 0.2 {}
L 7 -140 280 -120 280 {}
B 5 -142.5 277.5 -137.5 282.5 {name=D3 dir=inout}
T {D3} -115 272 0 0 0.2 0.2 {}
L 7 -140 320 -120 320 {}
B 5 -142.5 317.5 -137.5 322.5 {name=D2 dir=inout}
T {D2} -115 312 0 0 0.2 0.2 {}
L 7 -140 360 -120 360 {}
B 5 -142.5 357.5 -137.5 362.5 {name=D1 dir=inout}
T {D1} -115 352 0 0 0.2 0.2 {}
L 7 -140 400 -120 400 {}
B 5 -142.5 397.5 -137.5 402.5 {name=D0 dir=inout}
T {D0} -115 392 0 0 0.2 0.2 {}
T {@symname} -60 210 0 0 0.3 0.3 {}
T {@name} 0 -20 0 0 0.2 0.2 {}
