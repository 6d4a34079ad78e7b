* over, every figure just past its limit
.subckt over VSS AP AN BP BN LOP LON TOP
X0 TOP VSS__label3xt0 cap_cmim l=25.77u w=25.77u

* imbalance 3.01 %
Cw0 AP__label1xn2 VSS 101.505f
Cw1 AN VSS__label3xn4 98.495e-15

* LOP into BP 0.201 fF
Cw2 LOP BP 0.201f

Rw0 VSS__label3xt0 VSS 2.01
.ends
