* named_device, an npn13G2 that Magic names after its label (XQS) beside a numbered one
.subckt named_device VSS A QSC
XQS QSC A VSS VSS npn13g2 nx=1
X0 QSC A VSS VSS npn13g2 nx=1
Cw0 A VSS 1.5f
.ends named_device
