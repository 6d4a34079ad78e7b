* startup: bias_gen and gilbert_core together from a supply ramp of 0 to 3.6 V in ramp_us
* uic: every node starts at 0 V
* DAC replica drain at 0.75 VDD, 0.9 V under VDD at 3.6 V
* final values: the last point, held to size bias's
* bias written by `lean-bias size bias --spec specs/rx_mixer_2g4.yaml --legs tail,dac,cmfb --ripple 1MHz`; change the spec, not these lines
.param ramp_us = 1.0
.param stop_us = 15.0
.param dac_w = 50.07u
.param dac_l = 2u
.param dac_ng = 6
* end of the written bias

VDD vdd 0 dc 3.6 pwl(0 0 {ramp_us * 1u} 3.6)
Xbias vdd 0 tailb dacg cmref cmi vblo vbrf bias_gen
Xcore vdd 0 outp outn vblo vblo vbrf vbrf tail gilbert_core

* leg probes
VMT tailb tail dc 0
VCMI cmi 0 dc 1.0
XREP drep dacg vdd vdd sg13_hv_pmos w={dac_w} l={dac_l} ng={dac_ng} m=15
VREPI drepi drep dc 0
EREP vdd drepi vdd 0 0.25

* Gear: with the trapezoidal rule the CMI current rang point to point at 8 us (tt,
* schematic), with no event in the circuit.
.option itl1=500 gmin=1e-10 method=gear
.tran 1n {stop_us * 1u} 0 1n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup_tran.txt v(vdd) i(vmt) i(vrepi) i(vcmi) v(cmref) v(vblo) v(vbrf) v(xbias.ntf) v(dacg) v(xbias.glf) v(xbias.grf) v(xbias.pgf) v(outp) v(outn) v(xcore.qep) v(xcore.qen) v(xcore.iep) v(xcore.ien) v(xbias.a) v(xbias.c) v(xbias.qsc) v(xbias.en) v(xbias.eb)
.endc
.end
