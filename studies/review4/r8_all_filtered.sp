* r8_all_filtered: V_CE of gilbert_core when VB_LO, VB_RF and the tail all rise through leg filters, tt
* Design review R8 states 1.83 V for this order; review 4 measures it.
* Run (one temporary folder; ROOT is the project root, after make build):
*   mkdir -p /tmp/review4/r8 && cd /tmp/review4/r8
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
*   PDK=ihp-sg13g2 ngspice -b ROOT/studies/review4/r8_all_filtered.sp
*
* VDD ramps 0 to 3.6 V in 1 us. VB_LO (2.4 V), VB_RF (1.7 V) and the tail control (2 mA) are
* steps at t = 0, each through the plan's leg filter: 50 kohm, 40 pF (tau 2.0 us). The filters
* carry the base currents (no buffer after them). Quad V_CE: OUTP - QEP; input pair: QEP - IEP.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/gilbert_core.spice

* Sources
VDD vdd 0 dc 3.6 pwl(0 0 1u 3.6)
VLO lob 0 dc 2.4 pwl(0 0 1n 2.4)
RLF lob lof 50k
CLF lof 0 40p
VRF rfb 0 dc 1.7 pwl(0 0 1n 1.7)
RRF rfb rf 50k
CRF rf 0 40p
VT tb 0 dc 1 pwl(0 0 1n 1)
RTF tb tf 50k
CTF tf 0 40p
GT tail 0 tf 0 2m

* DUT
Xdut vdd 0 outp outn lof lof rf rf tail gilbert_core

* Analysis: 12 us at 1 ns (LO static)
.save v(lof) v(rf) v(outp) v(xdut.qep) v(xdut.iep)
.tran 1n 12u 0 1n

.control
run
let vq = v(outp) - v(xdut.qep)
let vi = v(xdut.qep) - v(xdut.iep)
meas tran vq_max max vq from=0 to=12u
meas tran t_vq_max when vq=vq_max
meas tran vi_max max vi from=0 to=12u
meas tran vb_lo_12us find v(lof) at=12u
meas tran vb_rf_12us find v(rf) at=12u
let t_vq_max_us = t_vq_max * 1e6
echo "r8_vce_quad_max_v = $&vq_max"
echo "r8_t_quad_max_us = $&t_vq_max_us"
echo "r8_vce_in_max_v = $&vi_max"
echo "r8_vb_lo_at_12us_v = $&vb_lo_12us"
echo "r8_vb_rf_at_12us_v = $&vb_rf_12us"
.endc
.end
