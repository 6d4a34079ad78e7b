* core_balance: LO-only output offset and common-mode RF into the IF of gilbert_core
*
* Two copies of the core share the supply and the LO, as in core_gain. The first has its RF
* inputs at their bias only: the mean of its differential output over the window (whole LO and
* IF periods) is the LO-only offset. The second takes a common-mode RF tone of 1 mV peak on RFP
* and RFN, each through 25 ohm: the 1 MHz part of its differential output is the common-mode RF
* that reaches the IF. Bias levels are the sizing record's (sizing/gilbert_core.yaml, bias).
* bias written by `lean-bias size mixer --spec specs/rx_mixer_2g4.yaml`; change the spec, not these lines
.param vb_lo = 2.35
.param vb_rf = 1.69
.param i_tail = 2.0m
.param a_lo = 0.316
* end of the written bias
.param a_cm = 1m
.param f_lo = 2.400G
.param f_rf = 2.401G
.param f_if = 1.0Meg
.param t_start = 20n

VDD vdd 0 {vdd}
VLOP lop 0 dc {vb_lo} sin({vb_lo} {a_lo/2} {f_lo})
VLON lon 0 dc {vb_lo} sin({vb_lo} {-a_lo/2} {f_lo})
VRF0 rf0 0 {vb_rf}
RSP0 rf0 rfp0 25
RSN0 rf0 rfn0 25
ITAIL0 tail0 0 {i_tail}
VRF rfs 0 dc {vb_rf} sin({vb_rf} {a_cm} {f_rf})
RSP rfs rfp 25
RSN rfs rfn 25
ITAIL tail 0 {i_tail}

* DUT: LO alone, and with the common-mode tone
Xlo vdd 0 outp0 outn0 lop lon rfp0 rfn0 tail0 gilbert_core
Xdut vdd 0 outp outn lop lon rfp rfn tail gilbert_core

BVD0 vd0 0 v = v(outp0) - v(outn0)
BVD vd 0 v = v(outp) - v(outn)
BCOS pc 0 v = v(vd) * cos(2 * pi * f_if * time)
BSIN ps 0 v = v(vd) * sin(2 * pi * f_if * time)

* Analysis: from the op, 20 ps maximum step, 20 ns + one IF period (51 k points).
.save v(vd0) v(pc) v(ps)
.tran 20p 1.02u 0 20p

.control
run
meas tran i_vd integ v(vd0) from=20n to=1.02u
meas tran i_cos integ v(pc) from=20n to=1.02u
meas tran i_sin integ v(ps) from=20n to=1.02u
let offset = i_vd / 1e-6 * 1e6
let amp = 2 / 1e-6 * sqrt(i_cos^2 + i_sin^2)
let cm_if = 20 * log10(amp / 1e-3)
echo "offset_uv = $&offset"
echo "cm_to_if_db = $&cm_if"
.endc
.end
