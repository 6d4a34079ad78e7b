* bias_gen schematic: each leg into a source at its operating voltage, .op and .ac of VDD
MODELS
.temp TEMP
.include NETLIST
.param vdd_v = VDD_V
VDD vdd 0 dc {vdd_v} ac 1
VTAIL tail 0 dc TAIL_V
VCMI cmi 0 dc 1.0
* full-scale replica of the DAC: 15 units on the gate line, drain 0.9 V under VDD and moving
* with it, as the loads hold the DAC's outputs
XREP drep dacg vdd vdd sg13_hv_pmos w=DAC_W l=DAC_L ng=DAC_NG m=15
VREP vdd drep dc 0.9
Xdut vdd 0 tail dacg cmref cmi vblo vbrf bias_gen
.option gmin=1e-15 itl1=500
.control
op
print @q.xdut.xq1.qnpn13g2[ic] v(xdut.a) v(xdut.b) v(xdut.c)
print i(vtail) i(vrep) v(cmref) v(vblo) v(vbrf) i(vdd)
print @n.xdut.xmn1.nsg13_hv_nmos[ids]
ac dec 10 10k 10Meg
let tail_ac = abs(i(vtail))
let rep_ac = abs(i(vrep))
let vblo_ac = abs(v(vblo))
meas ac tail_1m find tail_ac at=1Meg
meas ac rep_1m find rep_ac at=1Meg
meas ac vblo_1m find vblo_ac at=1Meg
.endc
.end
