* core_balance: LO-only output offset and common-mode RF into the IF of gilbert_core
*
* Sources as in core_gain, but the RF tone is common mode: 1 mV peak on RFP and RFN in phase,
* each through 25 ohm. Bias levels are the sizing record's (sizing/gilbert_core.yaml, bias).
* The mean of the differential output over the window is the LO-only offset (the window holds
* whole LO and IF periods); its 1 MHz part is the common-mode RF that reaches the IF.
.param vb_lo = 2.37
.param vb_rf = 1.69
.param i_tail = 2.0m
.param a_lo = 0.316
.param a_cm = 1m
.param f_lo = 2.400G
.param f_rf = 2.401G
.param f_if = 1.0Meg
.param t_start = 20n

VDD vdd 0 {vdd}
VLOP lop 0 dc {vb_lo} sin({vb_lo} {a_lo/2} {f_lo})
VLON lon 0 dc {vb_lo} sin({vb_lo} {-a_lo/2} {f_lo})
VRF rfs 0 dc {vb_rf} sin({vb_rf} {a_cm} {f_rf})
RSP rfs rfp 25
RSN rfs rfn 25
ITAIL tail 0 {i_tail}

* DUT
Xdut vdd 0 outp outn lop lon rfp rfn tail gilbert_core

BVD vd 0 v = v(outp) - v(outn)
BCOS pc 0 v = v(vd) * cos(2 * pi * f_if * time)
BSIN ps 0 v = v(vd) * sin(2 * pi * f_if * time)

* Analysis: from the op, 20 ps maximum step, 20 ns + one IF period (51 k points).
.save v(vd) v(pc) v(ps)
.tran 20p 1.02u 0 20p

.control
run
meas tran i_vd integ v(vd) from=20n to=1.02u
meas tran i_cos integ v(pc) from=20n to=1.02u
meas tran i_sin integ v(ps) from=20n to=1.02u
let offset = i_vd / 1e-6 * 1e6
let amp = 2 / 1e-6 * sqrt(i_cos^2 + i_sin^2)
let cm_if = 20 * log10(amp / 1e-3)
echo "offset_uv = $&offset"
echo "cm_to_if_db = $&cm_if"
.endc
.end
