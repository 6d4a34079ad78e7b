* hand_sum, OUTP wiring capacitance 1.2 + 0.8 + 0.35 fF
.subckt hand_sum VSS OUTP OUTN LOP
Cw0 OUTP__label10xn8 VSS 1.2e-15
Cw1 OUTN OUTP 0.8f
Cw2 LOP outp__label10xt5 0.00035p

* inside OUTP, left out
Cw3 OUTP OUTP__label10xn8 5f

* not on OUTP
Cw4 OUTN VSS 2f
Cw5 LOP OUTN 0.6f
.ends hand_sum
