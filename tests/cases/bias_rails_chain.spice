* bias_rails, two rppd chains with unnamed middles and a floating node
.subckt bias_gen VDD VSS PG DACG NG
X0 ng__a_0_4t0 pg__a_0_0t0 VDD__label0xt0 VDD sg13_hv_pmos w=9u l=2u
X1 dacg__a_0_9t0 net_0_18_10_5 VSS rppd l=30u w=0.5u
X2 net_0_18_10_5 VDD__label0xt0 VSS rppd l=30u w=0.5u
X3 NG net_0_18_20_5 VSS rppd l=30u w=0.5u
X4 net_0_18_20_5 VSS__label1xt0 VSS rppd l=30u w=0.5u
X5 DACG VDD cap_cmim l=70u w=70u
XQ1 NG NG VSS VSS npn13g2 nx=1
Rw0 PG pg__a_0_0t0 2.5
Rw1 pg__a_0_0t0 pg__a_0_0t1 1.5
Rw2 DACG dacg__a_0_9t0 3
Rw3 NG ng__a_0_4t0 4
Rw4 VSS VSS__label1xt0 0.3
Rw5 VDD VDD__label0xt0 0.2
Cw0 pg__a_0_0t0 VSS 1.5f
Cw1 PG VSS__label1xt0 2e-15
Cw2 pg__a_0_0t1 VDD__label0xt0 0.75f
Cw3 pg__a_0_0t0 ng__a_0_4t0 4f
Cw4 NG pg__a_0_0t1 0.5f
Cw5 PG pg__a_0_0t1 9f
Cw6 pg__a_0_0t1 net_0_18_10_5 0.25f
Cw7 DACG pg__a_0_0t0 1f
Cw8 net_0_61_10_5 PG 0.125f
Cw9 NG 0 0.6f
Cw10 net_0_18_20_5 dacg__a_0_9t0 0.375f
Cw11 DACG VDD 3f
Cw12 dacg__a_0_9t0 VSS 1.25f
Rfloat0 net_0_61_10_5 0 1e15
.ends bias_gen
