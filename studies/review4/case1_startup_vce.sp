* case1_startup_vce: V_CE of the npn13G2 of gilbert_core at the planned start-up order, tt
* Case 1 of review 4: "The planned start-up order puts more than 1.5 V across the quad."
* Run (one temporary folder; ROOT is the project root, after make build):
*   mkdir -p /tmp/review4/case1 && cd /tmp/review4/case1
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
*   PDK=ihp-sg13g2 ngspice -b ROOT/studies/review4/case1_startup_vce.sp
*
* Three runs, selected by parameters (alterparam + reset in .control):
* (a) .op: VDD 3.6 V, LOP = LON = 2.4 V, RFP = RFN = 0 V, tail off. The tail is an ideal 0 A
*     current source (no 1 Gohm): TAIL is held by nothing but the kit's leakage and gmin.
*     (a2) repeats it with gmin 1e-15 S; the quad carries only leakage, so gmin sets its VBE.
*     (Vq3 = Vq4 and Vq5 = Vq6 at (a): OUTP = OUTN = VDD.)
* (b) tran 0..10 us: VDD ramps 0 to 3.6 V in 1 us; VB_LO is a 2.4 V step at t = 0 (1 ns rise)
*     through the plan's leg filter, 50 kohm and 40 pF (tau 2.0 us, pole 79.6 kHz); LOP and LON
*     both on the filter node; RF bases 0 V; tail 0 A.
* (c) tran 0..2 us, the suggested fix: VDD, VB_LO, VB_RF and the tail all ramp from 0 with the
*     same 1 us ramp to 3.6 V, 2.4 V, 1.7 V and 2.0 mA; no filter (r_lo = 1 ohm: tau 40 ps).
* Quad V_CE: Q3 OUTP-QEP, Q4 OUTN-QEP, Q5 OUTP-QEN, Q6 OUTN-QEN. Input pair V_CE: Q1 QEP-IEP,
* Q2 QEN-IEN. Terminal voltages of the subcircuit pins and labelled nets.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/gilbert_core.spice

* Sources. Parameters are those of run (b); .control sets (c).
.param r_lo = 50k
.param c_lo = 40p
.param t_lo = 1n
.param vb_rf = 0
.param i_tail = 0
.param t_ramp = 1u

VDD vdd 0 dc 3.6 pwl(0 0 {t_ramp} 3.6)
VLO lob 0 dc 2.4 pwl(0 0 {t_lo} 2.4)
RLF lob lof {r_lo}
CLF lof 0 {c_lo}
VRF rf 0 dc {vb_rf} pwl(0 0 {t_ramp} {vb_rf})
ITAIL tail 0 dc {i_tail} pwl(0 0 {t_ramp} {i_tail})

* DUT
Xdut vdd 0 outp outn lof lof rf rf tail gilbert_core

.save v(vdd) v(lof) v(outp) v(outn) v(tail) v(xdut.qep) v(xdut.qen) v(xdut.iep) v(xdut.ien)

.control
set noaskquit

* (a) DC at 3.6 V, tail 0 A, LO bias 2.4 V, RF bases 0 V
op
let vq3 = v(outp) - v(xdut.qep)
let vq4 = v(outn) - v(xdut.qep)
let vq5 = v(outp) - v(xdut.qen)
let vq6 = v(outn) - v(xdut.qen)
let vq34 = (vq3 + vq4 + abs(vq3 - vq4)) / 2
let vq56 = (vq5 + vq6 + abs(vq5 - vq6)) / 2
let a_vce_quad_max = (vq34 + vq56 + abs(vq34 - vq56)) / 2
let vi1 = v(xdut.qep) - v(xdut.iep)
let vi2 = v(xdut.qen) - v(xdut.ien)
let a_vce_in_max = (vi1 + vi2 + abs(vi1 - vi2)) / 2
let a_v_qep = v(xdut.qep)
let a_v_qen = v(xdut.qen)
let a_v_outp = v(outp)
let a_v_tail = v(tail)
let a_vbe_quad = v(lof) - v(xdut.qep)
echo "a_vce_quad_max_v = $&a_vce_quad_max"
echo "a_v_qep_v = $&a_v_qep"
echo "a_v_qen_v = $&a_v_qen"
echo "a_vbe_quad_v = $&a_vbe_quad"
echo "a_v_outp_v = $&a_v_outp"
echo "a_v_tail_v = $&a_v_tail"
echo "a_vce_in_max_v = $&a_vce_in_max"

* (a2) the same op with gmin 1e-15 S (default 1e-12 S): at 0 A the quad emitters float on leakage
option gmin=1e-15
op
let a2_vq3 = v(outp) - v(xdut.qep)
let a2_vq5 = v(outp) - v(xdut.qen)
let a2_vce_quad_max = (a2_vq3 + a2_vq5 + abs(a2_vq3 - a2_vq5)) / 2
let a2_vi1 = v(xdut.qep) - v(xdut.iep)
let a2_vi2 = v(xdut.qen) - v(xdut.ien)
let a2_vce_in_max = (a2_vi1 + a2_vi2 + abs(a2_vi1 - a2_vi2)) / 2
let a2_v_qep = v(xdut.qep)
echo "a2_vce_quad_max_v = $&a2_vce_quad_max"
echo "a2_v_qep_v = $&a2_v_qep"
echo "a2_vce_in_max_v = $&a2_vce_in_max"
option gmin=1e-12

* (b) the plan: VDD ramp 0 to 3.6 V in 1 us, VB_LO step through tau 2 us, tail off
tran 1n 10u 0 1n
let vq3 = v(outp) - v(xdut.qep)
let vq4 = v(outn) - v(xdut.qep)
let vq5 = v(outp) - v(xdut.qen)
let vq6 = v(outn) - v(xdut.qen)
let vq34 = (vq3 + vq4 + abs(vq3 - vq4)) / 2
let vq56 = (vq5 + vq6 + abs(vq5 - vq6)) / 2
let vq = (vq34 + vq56 + abs(vq34 - vq56)) / 2
let vi1 = v(xdut.qep) - v(xdut.iep)
let vi2 = v(xdut.qen) - v(xdut.ien)
let vi = (vi1 + vi2 + abs(vi1 - vi2)) / 2
meas tran b_vq_1u max vq from=0 to=1u
meas tran b_vq_10u max vq from=0 to=10u
let b_vq_pk = vecmax(vq)
let b_t_pk = 1e6 * vecmin(time + 1 * (vq lt b_vq_pk))
meas tran b_vi_10u max vi from=0 to=10u
meas tran b_vlo_1u find v(lof) at=1u
meas tran b_qep_1u find v(xdut.qep) at=1u
meas tran b_vq_at_10u find vq at=10u
echo "b_vce_quad_max_0_1us_v = $&b_vq_1u"
echo "b_vce_quad_max_0_10us_v = $&b_vq_10u"
echo "b_t_peak_us = $&b_t_pk"
echo "b_vb_lo_at_1us_v = $&b_vlo_1u"
echo "b_v_qep_at_1us_v = $&b_qep_1u"
echo "b_vce_quad_at_10us_v = $&b_vq_at_10u"
echo "b_vce_in_max_0_10us_v = $&b_vi_10u"

* (c) the fix: every bias scaled by the supply ramp, no filter
alterparam r_lo = 1
alterparam t_lo = 1u
alterparam vb_rf = 1.7
alterparam i_tail = 2m
reset
tran 1n 2u 0 1n
let vq3 = v(outp) - v(xdut.qep)
let vq4 = v(outn) - v(xdut.qep)
let vq5 = v(outp) - v(xdut.qen)
let vq6 = v(outn) - v(xdut.qen)
let vq34 = (vq3 + vq4 + abs(vq3 - vq4)) / 2
let vq56 = (vq5 + vq6 + abs(vq5 - vq6)) / 2
let vq = (vq34 + vq56 + abs(vq34 - vq56)) / 2
let vi1 = v(xdut.qep) - v(xdut.iep)
let vi2 = v(xdut.qen) - v(xdut.ien)
let vi = (vi1 + vi2 + abs(vi1 - vi2)) / 2
meas tran c_vq_1u max vq from=0 to=1u
meas tran c_vi_1u max vi from=0 to=1u
meas tran c_vq_2u max vq from=0 to=2u
meas tran c_vi_2u max vi from=0 to=2u
meas tran c_vq_end find vq at=2u
meas tran c_vi_end find vi at=2u
echo "c_vce_quad_max_0_1us_v = $&c_vq_1u"
echo "c_vce_in_max_0_1us_v = $&c_vi_1u"
echo "c_vce_quad_max_0_2us_v = $&c_vq_2u"
echo "c_vce_in_max_0_2us_v = $&c_vi_2u"
echo "c_vce_quad_at_2us_v = $&c_vq_end"
echo "c_vce_in_at_2us_v = $&c_vi_end"
.endc
.end
