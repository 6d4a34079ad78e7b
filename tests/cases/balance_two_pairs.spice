* two_pairs, AP/AN at +3.01 % and CP/CN at -5 %
.subckt two_pairs VSS AP AN CP CN
Cw0 AP VSS 101.505f
Cw1 AN VSS 98.495f
Cw2 CP VSS 97.5f
Cw3 CN VSS 102.5f
.ends
