* small hand netlist
.subckt small VDD VSS OUT IN
X1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 OUT IN VDD VDD sg13_hv_pmos
+ w=2u l=0.45u ng=2
X3 OUT IN tail VSS npn13G2 nx=1
X4 a b VSS rppd l=2u w=0.5u b=0
X5 OUT VSS cap_cmim l=5u w=5u
R1 a OUT 2.5
R2 b IN 3.1
C1 OUT VSS 1.2f
C2 IN VSS 0.4f
C3 a VSS 0.1f
.ends
