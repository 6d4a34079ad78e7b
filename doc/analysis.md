# Device tables and hand analysis

The sizer stands on two things: device tables swept in ngspice at the three locked corners, and
the hand equations of the mixer written as functions of the operating point. This note gives
each number with the test or run that made it. The conditions of every corner (process,
temperature, resistor, capacitor and HBT grade) are read from the locked specification, never
retyped: tt at 27 C, ss_hot at 85 C with the wcs grades, ff_cold at -40 C with the bcs grades.

## Tables

`lean-bias tables --device DEVICE --corners tt,ss,ff` writes build/tables/DEVICE_PROCESS.npz;
`make build` runs it for the four devices below. One ngspice process a run, one run folder and
one thread each, the kit's .spiceinit.

| device | sweep | stored |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | W 10 um; L from the kit's minimum (0.45 um NMOS, 0.40 um PMOS, read from the PCell technology file) to 10 um, 8 lengths; \|VGS\| 0 to 3.3 V in 10 mV, \|VDS\| 0.05 to 3.3 V in 50 mV (PMOS source-referred) | ID/W, gm/ID, gds/ID, gm/gds |
| npn13G2 | Nx 1, 2, 4; V_CE 0.05 to 1.5 V (22 values, finer below 0.2 V); base current forced in 10 steps a decade until Ic passes 3 mA a unit | Ic, Ib, VBE, junction temperature rise, terminal gm, dVBE/dIc, beta, each DC and isothermal |
| rppd | b 0; w 0.5 to 8 um, l 1 to 16 um, 5 x 5 | R |

- The MOS figures are numerical derivatives of ln(ID) along the DC sweep. The lookup gives a
  figure at (L, VDS, VGS) and the VGS that gives a figure (gm/ID on its falling side).
- The npn13G2 model self-heats (selft = 1). The DC figures are those of the self-heated DC
  sweep: the DC gm is the slope of Ic against VBE along it. The isothermal figures come from
  an .ac at 1 GHz on the same self-heated device at each op, far above its thermal corner
  (about 32 MHz): they are the small-signal figures at the self-heated junction temperature,
  as the devices see them at 2.4 GHz.
- The base current is forced. A forced VBE runs away thermally at mA and 1.5 V, and a forced
  emitter failed to converge from the cold start of some ops. Each op starts cold, so the deck
  sets gmin 1e-15 S and 500 iterations. Each V_CE stops where Ic stops rising or the
  isothermal gm turns negative, deep in saturation.
- Cost of one `make build` of the tables, 8 workers: the budget document, section "Tables".

Second simulations, in `tests/test_tables.py`:

| figure | table | second simulation | agreement |
|---|---|---|---|
| sg13_hv_nmos gm/ID, L 1 um, VDS 1.0 V, VGS 0.8 V, tt | d ln(ID)/dVGS of the sweep | one transistor's .op, @m[gm] / @m[ids] | within 2 % |
| npn13G2 isothermal gm, Nx 1, 0.5 mA, 1.0 V, tt | .ac at 1 GHz | two .op runs, selft = 0 at the table's junction temperature, VBE +/- 0.25 mV | within 1 % |
| npn13G2 DC gm, same point | slope of the sweep | two self-heated .op runs, VBE +/- 0.25 mV | within 1 % |
| rppd 2.0 x 6.675 um and 4.0 x 2.935 um, tt | 5 x 5 table | the kit's PCell formula (897.6 and 207.7 ohm from the table) | within 0.5 % |

The two isothermal methods agree at tt only. In a probe during this work (not kept as a
test), a selft = 0 copy at the junction temperature of the self-heated device carried a current
up to 1.2 % (ss_hot) and 2.8 % (ff_cold) away from it at the highest power (3 mA a unit,
1.5 V), against 0.003 % at tt, so the tables use the .ac method. Note that in
ngspice 45 an npn13G2 with selft = 0 placed before one with selft = 1 in the same deck takes
the later one's self-heating; the test runs one device a deck.

## npn13G2 figures

Terminal gm over Ic/VT at V_CE 1.5 V, VT at the corner's temperature (`lean-bias tables`,
`make build` of this landing):

| point | tt iso | tt DC | ss_hot iso | ff_cold iso |
|---|---|---|---|---|
| Nx 4, 0.1 mA | 0.941 | 0.960 | 0.932 | 0.950 |
| Nx 1, 1.0 mA | 0.405 | 0.514 | 0.404 | 0.399 |

- At Nx 4 and 0.1 mA the isothermal gm lies 5.9 % below Ic/VT at tt (nf 1.018 and re 7.1 ohm),
  just outside the plan's 5 %; the DC gm, 4.0 % below, lies within. Listed as
  miss:tables:r4_nx4_iso.
- At Nx 1 and 1 mA the plan's 0.74 Ic/VT does not hold: re is 28.5 ohm at Nx 1 and the unit
  runs at about 16 mA/um2. Listed as miss:tables:r4_nx1_1ma. The input pair of gilbert_core
  (two units of Nx 2 at 0.5 mA each) runs at 0.71 Ic/VT.

V_CE knee, where gm falls 10 % below its value at 1.5 V at a fixed Ic (`make build` of this
landing; the test pins ff_cold at 0.568 mA):

| point | tt iso | tt DC | ss_hot iso | ss_hot DC | ff_cold iso | ff_cold DC |
|---|---|---|---|---|---|---|
| Nx 1, 0.5 mA | 0.147 V | 0.496 V | 0.171 V | 0.290 V | 0.123 V | 0.764 V |
| Nx 1, 0.568 mA | 0.160 V | 0.566 V | 0.184 V | 0.340 V | 0.134 V | 0.819 V |
| Nx 1, 1.0 mA | 0.231 V | 0.804 V | 0.262 V | 0.608 V | 0.192 V | 0.999 V |
| Nx 2, 1.0 mA | 0.147 V | 0.576 V | 0.170 V | 0.345 V | 0.123 V | 0.826 V |

The review's 0.20 V (tt) and 0.15 V (ff_cold) isothermal and 0.60 V and 0.85 V DC at Nx 1,
0.568 mA are within 0.04 V of these. Every isothermal knee lies below 0.4 V, so the quad's
floor in the stack stays 0.4 V; the DC knee would have raised it to 1.0 V at ff_cold.

## Hand equations

lean_bias/analysis, each with its test at one point:

| quantity | equation | test point | result |
|---|---|---|---|
| switch efficiency | eta = (pi/2) <tanh(A sin th / 2VT) sin th> | hard switched; A = 0.316 V, 27 C | 1.000; 0.989 |
| conversion gain | G = eta (2/pi) Gm RL alpha, Gm = 1 / (RE + dVBE/dIc) | the reference's eta 0.7, gm 2.74 mA/V, RL 1.8 kohm | 6.84 dB |
| self-mixing offset | dI = eta (2/pi) Gm A_c, SI = dI / I_tail | see below | |
| input noise | 4kT (rb + 1/2gm) and 4kT RE a side; loads and quad shot noise over 2 G^2 | 4.24 nV/rtHz into 50 ohm | 13.6 dB at 300 K, 13.7 dB at 290 K |
| DAC LSB | I_u = SI_max I_tail / (15 (1 - SI_max)) | 12 %, 2 mA | 18.2 uA |
| RC filter | pole, attenuation 10 log(1 + (f/fp)^2), cap_cmim at 1.5 fF/um2 | 50 kohm, 40 pF, 1 MHz | 79.6 kHz, 22.0 dB (an ngspice .ac agrees within 0.05 dB), 26 667 um2 |

## The reference's worked example, recomputed

From the thesis's stated inputs (`tests/test_reference_example.py`): tail 2.5 mA, LO 0 dBm
(0.316 V peak), gm 2.7 mA/V a device, switch loss 0.4 (eta 0.6).

- -10 dBc coupled LO is 0.100 V peak: dI = 103 uA and SI = 4.1 %. Its 8 % follows only from
  0.632 V, the peak-to-peak value of 0 dBm (8.2 %).
- -30 dB coupling, 20 mV peak-to-peak, gm 5 mA/V, hard switched: 31.8 uA, not its 35 or 46 uA.
- Its gain: 6.84 dB.
- Its IIP3 bound: 0.9 V peak into 50 ohm is 9.08 dBm; adding 11 dB and subtracting the 6.8 dB
  gain gives 13.3 dBm. Its 27 dBm is what adding the gain gives.

## gilbert_core at its own operating point

`lean-bias predict gilbert_core` solves the core's DC point from the tables (2.0 mA tail, the
LO at its crossing, VB_LO 2.37 V, VB_RF 1.69 V, VDD 3.3 V, RL and RE from the rppd table at each
corner) and applies the equations with the isothermal gm of the input pair and the LO of the
core_gain bench (0.316 V peak). `make predict` compares its gain with signoff's core_gain after
extraction (parasitics = "rc") at each corner, tolerance 1 dB, and fails CI on a miss.

| corner | RL | RE | V_CE input | V_CE quad | gm input | Gm | eta | predicted | signoff core_gain | difference | SI at -10 dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 902.1 ohm | 187.0 ohm | 0.680 V | 0.849 V | 27.66 mS | 4.477 mS | 0.989 | 8.091 dB | 7.757 dB | +0.334 dB | 14.1 % |
| ss_hot | 997.6 ohm | 205.0 ohm | 0.680 V | 0.716 V | 22.98 mS | 4.012 mS | 0.984 | 7.951 dB | 7.548 dB | +0.403 dB | 12.6 % |
| ff_cold | 810.1 ohm | 169.7 ohm | 0.681 V | 0.990 V | 35.63 mS | 5.056 mS | 0.993 | 8.262 dB | 7.985 dB | +0.277 dB | 16.0 % |

Runs: `make predict` and `signoff run signoff/rx_mixer.toml` on the sizer's record, the
clean-clone CI run of 2026-12-21 (build/signoff/rx_mixer/spec/values.csv).

- The prediction is high by 0.28 to 0.40 dB at every corner, within the 1 dB tolerance. The
  schematic gives 7.962 dB at tt (the cell report), so 0.13 dB of the difference lies in what
  the equation leaves out of the schematic, such as the quad's finite switching time and the
  RF current lost in the capacitance of the QE nodes at 2.4 GHz, and 0.20 dB in the wiring that
  extraction adds.
- SI against a second simulation (`tests/test_predict.py`, the schematic at tt with the LO
  coupled into RF in phase, SI from the pins): at -30 dBc the schematic gives 1.369 % against
  the equation's 1.408 % (within 5 %). At -10 dBc it gives 12.2 % against 14.1 %: 0.1 V peak
  compresses the degenerated pair, which the linear equation leaves out. Listed as
  miss:analysis:si_minus_10dbc; the self-mixing study (order of work 10) will carry the
  large-signal case.
