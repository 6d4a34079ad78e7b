* bad_value, Cw3 has a value that is no number
.subckt bad_value VSS AP AN BP BN LOP LON TOP
X0 TOP VSS__label3xt0 cap_cmim l=25.77u w=25.77u

* imbalance 2.99 %
Cw0 AP__label1xn2 VSS 101.495f
Cw1 AN VSS__label3xn4 98.505e-15

* LOP into BP 0.199 fF
Cw2 LOP BP 0.199f
Cw3 AP AN x1

Rw0 VSS__label3xt0 VSS 1.99
.ends
