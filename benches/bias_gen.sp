* bias: each leg of bias_gen into a source at its operating voltage, the reference drift and
* each leg's supply transfer at 1 MHz
*
* TAIL sits at the core's tail node of the stack at tt and CMI at 1.0 V. The DAC leg drives a
* full-scale replica (15 units) whose drain sits 0.9 V under VDD and moves with it, as the
* loads hold the DAC's outputs. The reference is read as CMI's current, one reference current.
* bias written by `lean-bias size bias --spec specs/rx_mixer_2g4.yaml --legs tail,dac,cmfb --ripple 1MHz`; change the spec, not these lines
.param tail_v = 0.6866
.param dac_w = 50.07u
.param dac_l = 2u
.param dac_ng = 6
* end of the written bias

VDD vdd 0 dc {vdd} ac 1
VTAIL tail 0 dc {tail_v}
VCMI cmi 0 dc 1.0
XREP drep dacg vdd vdd sg13_hv_pmos w={dac_w} l={dac_l} ng={dac_ng} m=15
VREP vdd drep dc 0.9
Xdut vdd 0 tail dacg cmref cmi vblo vbrf bias_gen

* rshunt: 1 Tohm from every node to ground, so that a node with no DC path (a filter cap's
* plate cut from its line) still has an operating point. Sparse 1.3 in place of the KLU that
* signoff sets for every run: with KLU the .op of the extracted cell failed at ff_hot and, with
* a plate floating, at -40 C, where Sparse converged at all seven points and on both cut-cap
* copies (13 decks, the same figures within 0.2 %), at 29 s a run against 8 s.
.option itl1=500 gmin=1e-10 rshunt=1e12 sparse
.control
op
let i_tail_ma = -i(vtail) * 1000
let dac_fs_ua = -i(vrep) * 1e6
let cmref_drop_v = v(vdd) - v(cmref)
let ref_ua = -i(vcmi) * 1e6
echo "i_tail_ma = $&i_tail_ma"
echo "dac_fs_ua = $&dac_fs_ua"
echo "cmref_drop_v = $&cmref_drop_v"
echo "vblo_v = $&v(vblo)"
echo "vbrf_v = $&v(vbrf)"
echo "ref_ua = $&ref_ua"

* supply transfer at 1 MHz, the ripple of `size bias --ripple 1MHz`
ac lin 1 1Meg 1Meg
let tail_ripple_ua_v = abs(i(vtail)) * 1e6
let dac_ripple_ua_v = abs(i(vrep)) * 1e6
let cmfb_ripple_mv_v = abs(v(cmref) - v(vdd)) * 1000
let vblo_ripple_mv_v = abs(v(vblo)) * 1000
let vbrf_ripple_mv_v = abs(v(vbrf)) * 1000
echo "tail_ripple_ua_v = $&tail_ripple_ua_v"
echo "dac_ripple_ua_v = $&dac_ripple_ua_v"
echo "cmfb_ripple_mv_v = $&cmfb_ripple_mv_v"
echo "vblo_ripple_mv_v = $&vblo_ripple_mv_v"
echo "vbrf_ripple_mv_v = $&vbrf_ripple_mv_v"

* reference drift from -40 to 85 C, CMI's current; a sweep of temperature, since each point
* starts from the last and a lone .op at 85 C failed to converge at ff_cold
dc temp -40 85 5
let icmi = -i(vcmi)
let cold = icmi[0]
let hot = icmi[length(icmi) - 1]
let drift_ppm_per_c = (hot - cold) / ((hot + cold) / 2) / 125 * 1e6
echo "drift_ppm_per_c = $&drift_ppm_per_c"
.endc
.end
