* case3_settling: settling of a tau = 2 us leg filter against the length of the planned ramp runs
* Case 3 of review 4: "The supply-ramp runs end before the filtered biases have settled."
* Run (one temporary folder; ROOT is the project root, after make build):
*   mkdir -p /tmp/review4/case3 && cd /tmp/review4/case3
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
*   PDK=ihp-sg13g2 ngspice -b ROOT/studies/review4/case3_settling.sp
*
* The leg filter of the plan (architecture section 4): 50 kohm, 40 pF, tau 2.0 us, pole 79.6 kHz.
* Ideal R and C: bias_gen is not built. A 2.4 V step (1 ps rise) at t = 0, from 0 V.
* The point counts are arithmetic on the plan: points = run length / maximum step.

* Sources
.param v_step = 2.4
.param r_f = 50k
.param c_f = 40p
VB vin 0 dc 0 pwl(0 0 1p {v_step})

* DUT
RF vin vf {r_f}
CF vf 0 {c_f}

* Analysis: 12 us, 1 ns maximum step
.save v(vf)
.tran 1n 12u 0 1n

.control
run
let tau_us = 50k * 40p * 1e6
let f_pole_khz = 1 / (2 * pi * 50k * 40p) / 1e3
meas tran v_1us find v(vf) at=1u
meas tran t_1pct when v(vf)=2.376 rise=1
let t_1pct_us = t_1pct * 1e6
let t_1pct_hand_us = tau_us * log(100)
let v_1us_hand = 2.4 * (1 - exp(-0.5))
let n_1us_20ps = 1u / 20p
let n_10us_20ps = 10u / 20p
let n_10us_1ns = 10u / 1n
let n_this_run = length(time)
echo "tau_us = $&tau_us"
echo "f_pole_khz = $&f_pole_khz"
echo "v_at_1us_v = $&v_1us"
echo "v_at_1us_hand_v = $&v_1us_hand"
echo "t_within_1pct_us = $&t_1pct_us"
echo "t_within_1pct_hand_us = $&t_1pct_hand_us"
echo "points_1us_at_20ps = $&n_1us_20ps"
echo "points_10us_at_20ps = $&n_10us_20ps"
echo "points_10us_at_1ns = $&n_10us_1ns"
echo "points_this_run_12us_at_1ns = $&n_this_run"
.endc
.end
