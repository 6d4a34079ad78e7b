* dac_cell: the dac cell on bias_gen's gate line, OUTP and OUTN held drop_v under VDD
* output currents at the 32 code states (-15 to -0 with D4 high, +0 to +15 with D4 low) in one
* sweep of the code source, and OUTP's output resistance at +15
* bias written by `lean-bias size bias --spec specs/rx_mixer_2g4.yaml --legs tail,dac,cmfb --ripple 1MHz`; change the spec, not these lines
.param tail_v = 0.6866
.param drop_v = 0.9
* end of the written bias

VDD vdd 0 dc {vdd}
VTAIL tail 0 dc {tail_v}
VCMI cmi 0 dc 1.0
Xbias vdd 0 tail dacg cmref cmi vblo vbrf bias_gen
Xdac vdd 0 dacg outp outn d4 d3 d2 d1 d0 dac
VOP vdd outp dc {drop_v} ac 0
VON vdd outn dc {drop_v} ac 0

* Code states k = 0..31: sign D4 high below 16, magnitude 15 - k or k - 16. A sweep from one
* code straight to the next failed to converge at each step and fell back to gmin stepping
* (4 s a point on the extracted bias_gen), so between two codes each line moves in two steps of
* a quarter code and then holds.
.func mag(k) {k < 15.5 ? 15 - k : k - 16}
.func bit(n, w) {floor(n / w + 0.01) - 2 * floor(n / (2 * w) + 0.01)}
.func ramp(x) {min(1, 2 * (x - floor(x + 1e-6)))}
.func level(a, b, x) {a + (b - a) * ramp(x)}
.func code(x) {floor(x + 1e-6)}
VCODE code 0 dc 31
BD4 d4 0 V = {vdd} * level(v(code) < 15.5 ? 1 : 0, code(v(code)) + 1 < 15.5 ? 1 : 0, v(code))
BD3 d3 0 V = {vdd} * level(bit(mag(code(v(code))), 8), bit(mag(code(v(code)) + 1), 8), v(code))
BD2 d2 0 V = {vdd} * level(bit(mag(code(v(code))), 4), bit(mag(code(v(code)) + 1), 4), v(code))
BD1 d1 0 V = {vdd} * level(bit(mag(code(v(code))), 2), bit(mag(code(v(code)) + 1), 2), v(code))
BD0 d0 0 V = {vdd} * level(bit(mag(code(v(code))), 1), bit(mag(code(v(code)) + 1), 1), v(code))

* rshunt: 1 Tohm from every node to ground, as in the bias bench; it adds 2.4 pA to each
* output's current. Sparse 1.3 in place of the KLU that signoff sets: with KLU the .op of the
* extracted bias_gen and dac failed at tt (NaN in an npn13G2's temperature, then a singular
* matrix), where Sparse converged. Steps of a quarter code took 21 s a run at tt, a tenth 221 s
* and a half 293 s, each by its count of fallbacks to gmin stepping (2, 25 and 43).
.option itl1=500 gmin=1e-10 rshunt=1e12 sparse
.control
set wr_singlescale
set wr_vecnames

* OUTP's output resistance at +15, 10 Hz; first, on the same .op as the sweep's first point,
* since a later .op at +15 failed to converge at ff_cold
alter vop ac = 1
ac lin 1 10 10
let r_out_mohm = 1 / abs(i(vop)) / 1e6
echo "r_out_mohm = $&r_out_mohm"

dc vcode 31 0 -0.25
let i_outp = -i(vop)
let i_outn = -i(von)
wrdata dac_codes.txt i_outp i_outn v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
