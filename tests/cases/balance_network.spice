* network, 3 and 6 ohm in parallel then 1 ohm to VSS
.subckt network VSS TOP
X0 TOP VSS__label1xt0 cap_cmim l=25.77u w=25.77u
X1 TOP VSS__label1xt9 VSS cap_cmim l=25.77u w=25.77u
Rw0 VSS__label1xt0 VSS__label1xn2 3
Rw1 VSS__label1xt0 VSS__label1xn2 6
Rw2 VSS__label1xn2 VSS 1

* an island of VSS that reaches no port
Rw3 VSS__label1xt9 VSS__label1xn5 0.5

* another net, left out
Rw4 TOP TOP__label2xn1 0.1
.ends network
