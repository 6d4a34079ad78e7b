# Device tables and hand analysis

The sizer stands on two things: device tables swept in ngspice at the three locked corners, and
the hand equations of the mixer written as functions of the operating point. This note gives
each number with the test or run that made it. The conditions of every corner (process,
temperature, resistor, capacitor and HBT grade) are read from the locked specification, never
retyped: tt at 27 C, ss_hot at 85 C with the wcs grades, ff_cold at -40 C with the bcs grades.

## Tables

`lean-bias tables --device DEVICE --corners tt,ss,ff` writes build/tables/DEVICE_PROCESS.npz,
and `--spec SPEC` adds DEVICE_NAME.npz at each crossing of the design intent (its MOS process,
grades and temperature). `make build` runs it with the spec for the four devices below. One
ngspice process a run, one run folder and one thread each, the kit's .spiceinit.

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
  sets gmin 1e-15 S and 500 iterations. It also sets rshunt 1e15 ohm (1 fS from each node to
  ground), because one op at ff_hot (hbt bcs, 85 C, Nx 2, V_CE 1.5 V, near BVceo) ran to NaN
  without it. It moves the locked corners' tables by under 0.004 % above 0.1 mA. Each V_CE
  stops where Ic stops rising or the isothermal gm turns negative, deep in saturation.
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
| switch efficiency, ideal pair | eta = (pi/2) <tanh(A sin th / 2VT) sin th> | hard switched; A = 0.316 V, 27 C | 1.000; 0.989 |
| switch efficiency, quad pair | eta = (pi/2) \|<s sin th>\|, s = (r2 - r1) / (r1 + r2) at the LO's split (next section) | A = 0.2 V, tt, 0.99 mA, a transient of one pair | 0.9344 against 0.9331 |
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

## Switching of the quad pair

The ideal pair's eta assumes two exponential devices. The quad's own series resistance (re,
rb/beta, about 20 ohm a device of two Nx 1 units at tt) does two things the tanh leaves out. It
softens the split against the LO, and while both devices conduct it sends part of the RF current
into the device that is switching off. The RF current divides in the inverse ratio of the two
devices' small-signal resistances, so the share that reaches the output is
s = (r2 - r1) / (r1 + r2), not the large-signal split x.

`hbt.pair_efficiency` takes r(i) = dVBE/dIc from the isothermal npn13G2 table at the quad's
V_CE. VBE is its integral over the device current, so the LO phase sets the split where
VBE(i1) - VBE(i2) = A sin th, and s follows from r at the two currents. Below the table's lowest
current the device is an exponential with the same series part. The wiring capacitance of the
QE node can take its share of the RF current first (next section). `predict`, `explain` and the
sizer's block gain use this eta.

We swept the LO peak on the schematic core at the three corners with the core_gain bench
(studies/switching/run.py, 90 runs, `make build` of the re-sized core on 2026-12-21). The table
gives the equation's gain less the simulated one:

| LO peak | tt, tanh pair | tt, quad pair | ss_hot, tanh pair | ss_hot, quad pair | ff_cold, tanh pair | ff_cold, quad pair |
|---|---|---|---|---|---|---|
| 0.15 V | +0.678 dB | +0.009 dB | +1.092 dB | +0.058 dB | +0.328 dB | -0.036 dB |
| 0.20 V | +0.341 dB | +0.010 dB | +0.566 dB | +0.047 dB | +0.157 dB | -0.028 dB |
| 0.25 V | +0.206 dB | +0.010 dB | +0.341 dB | +0.040 dB | +0.102 dB | -0.012 dB |
| 0.316 V | +0.128 dB | +0.011 dB | +0.209 dB | +0.034 dB | +0.057 dB | -0.012 dB |
| 0.40 V | +0.082 dB | +0.011 dB | +0.134 dB | +0.030 dB | +0.036 dB | -0.007 dB |
| 0.50 V | +0.056 dB | +0.011 dB | +0.091 dB | +0.026 dB | +0.026 dB | -0.001 dB |

Every point is within the 0.15 dB target with the quad pair, so no point is listed as a miss.
The simulated gain at 0.316 V is 8.078, 7.856 and 8.320 dB.

The same study runs copies with one suspected term removed. Each moves the simulated gain by:

| LO peak, corner | quad re, rbx, rbi at 0.01 ohm | QE capacitance at 0 (input cjc, cbco, cjcp; quad cje, cbeo) | tf a thousandth (vbic_tf) |
|---|---|---|---|
| 0.15 V, ss_hot | +0.763 dB | -0.002 dB | 0.000 dB |
| 0.20 V, tt | +0.242 dB | -0.001 dB | 0.000 dB |
| 0.316 V, tt | +0.082 dB | -0.001 dB | 0.000 dB |
| 0.316 V, ss_hot | +0.123 dB | -0.001 dB | 0.000 dB |

- The series resistance carries the loss. The QE capacitance and the quad's speed move the gain
  by under 0.011 dB at every point of the sweep, so the equation leaves them out of the devices
  and counts only the wiring's QE capacitance.
- With the series part removed, what is left of the tanh pair's error (+0.18 dB at 0.15 V, tt)
  is the ideality factor and the junction temperature. The table's dVBE/dIc carries both.
- Second simulation (`tests/test_switching.py`): one quad pair with ideal sources, 0.99 mA,
  0.2 V peak, self-heating off at the table's junction temperature (29.4 C), 5 ps steps. It gives
  eta 0.9331 against 0.9344 from the table (0.14 %); the tanh pair gives 0.9703. The same pair
  needs 5 ps steps, because 20 ps read eta 0.9 % low at 0.316 V. The core_gain deck needs no
  finer step: at tt it gives 7.964 dB at 20, 5 and 2.5 ps.
- With the collectors held by ideal sources and self-heating on, the lone pair's eta is
  0.8937 at 0.15 V against 0.8738 without it. The IF current heats one device of the pair more
  than the other. The core's loads hide this, as the sweep's errors show.

## Extracted wiring

signoff extracts gilbert_core with "rc". We ran the core_gain bench on its netlist with every
wire capacitor removed and with every wire resistor at 1 mohm (studies/wiring/run.py, the
netlists of the sized core before the re-sizing, RE 187 ohm):

| corner | schematic | "rc" | wire R takes | wire C takes |
|---|---|---|---|---|
| tt | 7.964 dB | 7.760 dB | -0.262 dB | +0.014 dB |
| ss_hot | 7.742 dB | 7.550 dB | -0.235 dB | +0.008 dB |
| ff_cold | 8.205 dB | 7.987 dB | -0.297 dB | +0.024 dB |

The loss is in the resistance of the wires in series with RE, between the input pair's emitters
and the tail pin. The wires between RL and the supply add a little gain back.

`lean-bias predict gilbert_core --extracted NETLIST` reads signoff's rc netlist of the cell with
the balance check's reader and puts the wiring on the equation's nodes:

- RE and RL each side are half the resistance between the two input-pair emitters and between
  the two quad collectors, through the wire resistors and the rppd bodies at the corner's table
  values. On the re-sized core the wires add 10.4 ohm to each RE and 14.6 ohm to each RL.
- The wiring capacitance of each emitter net of the input pair (30 fF) sits across RE at the RF
  frequency of the bench (2.401 GHz), and that of each QE net (56 fF) takes its share of the RF
  current in eta.
- A netlist whose rppd bodies are not the record's sizes is refused, so a stale extraction
  cannot pass for the current sizing.
- Test (`tests/test_wiring.py`): a hand netlist with 5 ohm from each RE to the tail pin, 3 ohm
  from each RL to VDD and 20 fF on each emitter node moves the prediction at tt by the hand sum
  of those terms within 0.003 dB.

## gilbert_core at its own operating point

`lean-bias predict gilbert_core` solves the core's DC point from the tables (the record's tail,
the LO at its crossing, the record's VB_LO and VB_RF, VDD 3.3 V, RL and RE from the rppd table at
each corner) and applies the equations with the isothermal gm of the input pair and the LO of
the core_gain bench (0.316 V peak). `make predict` holds the schematic prediction within 1 dB of
signoff's core_gain after extraction (parasitics = "rc") and the prediction with the extracted
wiring within 0.2 dB, at each corner, and fails CI on a miss.

| corner | RL | RE | V_CE input | V_CE quad | gm input | Gm | eta | schematic prediction | extracted prediction | signoff core_gain | difference | SI at -10 dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 902.1 ohm | 184.1 ohm | 0.660 V | 0.869 V | 27.66 mS | 4.536 mS | 0.976 | 8.089 dB | 7.853 dB | 7.869 dB | -0.016 dB | 14.1 % |
| ss_hot | 997.6 ohm | 201.8 ohm | 0.660 V | 0.736 V | 22.99 mS | 4.065 mS | 0.964 | 7.890 dB | 7.684 dB | 7.659 dB | +0.025 dB | 12.5 % |
| ff_cold | 810.1 ohm | 167.1 ohm | 0.661 V | 1.010 V | 35.64 mS | 5.123 mS | 0.985 | 8.308 dB | 8.034 dB | 8.096 dB | -0.062 dB | 16.1 % |

Runs: `lean-bias predict gilbert_core --extracted` after `signoff run signoff/rx_mixer.toml` on
the re-sized record (RE 184.1 ohm, VB_LO 2.35 V), 2026-12-21. The RL, RE, Gm and eta columns
are the schematic prediction's. The difference is the extracted prediction less core_gain.

- The schematic prediction is 0.21 to 0.23 dB above core_gain, the wiring's share. Before this
  landing the tanh pair read 0.28 to 0.40 dB high.
- SI against a second simulation: the schematic at tt with the LO coupled into RF in phase.
  Self-mixing moves tail current from one side to the other, so we read SI from the pins in the
  redistributed form, SI = DeltaV_d / (2 (V_VDD - V_CM)), with k = 1 since gilbert_core alone
  has no sense pair. The load currents of the same transient (the two RL, averaged over the same
  50 LO periods, less those of an uncoupled copy, over the 2 mA tail) check the form. The pin
  form reads 0.27 % (relative) above them at both levels and within 0.2 % (relative) of the
  linear equation. The DAC's pin form reads SI / (1 + SI) here, which was the 12.3 % once listed
  as a miss at -10 dBc.

| coupled LO | load currents | redistributed form | DAC's form | linear equation |
|---|---|---|---|---|
| -30 dBc | 1.403 % | 1.407 % | 1.387 % | 1.408 % |
| -10 dBc | 14.01 % | 14.05 % | 12.32 % | 14.08 % |

Run: `pytest tests/test_predict.py`, 2026-12-22, gilbert_core schematic, tt, LO 0.316 V peak,
VB_LO 2.35 V, VB_RF 1.69 V. The table gives magnitudes, and all four share one sign. The
tolerances are 1 % between the pin form and the load currents and 5 % between the pin form and
the equation.

## The stack at the crossings

The sizer judges the stack at the four crossings of the design intent as well as at the locked
corners (the sizing note, section "Crossings"). Least margin of the whole stack and of the
three tight terms at each, on the re-sized core (`lean-bias size mixer`, 2026-12-21):

| corner or crossing | least margin | quad V_CE floor | quad V_CE ceiling | input V_CE floor | tail node floor |
|---|---|---|---|---|---|
| tt | +0.041 V | +0.125 V | +0.116 V | +0.041 V | +0.114 V |
| ss_hot | +0.041 V | +0.073 V | +0.149 V | +0.041 V | +0.157 V |
| ff_cold | +0.041 V | +0.184 V | +0.075 V | +0.041 V | +0.062 V |
| ss_cold (crossing) | +0.041 V | +0.176 V | +0.043 V | +0.041 V | +0.048 V |
| ff_hot (crossing) | +0.041 V | +0.079 V | +0.185 V | +0.041 V | +0.175 V |
| fast_active (crossing) | +0.041 V | +0.049 V | +0.170 V | +0.041 V | +0.179 V |
| slow_active (crossing) | +0.041 V | +0.206 V | +0.059 V | +0.041 V | +0.045 V |

- The least margin is the input pair's floor everywhere (+0.0405 to +0.0410 V), since the pair's
  V_CE is VB_LO - VB_RF less a VBE difference that tracks.
- The quad's floor is tightest at fast_active (+0.049 V), where the hbt bcs VBE at 85 C meets
  the wcs RL. At ff_hot it is +0.079 V, looser than the +0.073 V of ss_hot, not tighter as its
  lower VBE alone would make it: its 822 ohm RL shrinks the DAC's swing at code -15, and the
  low output sits 23 mV higher.
- The crossings moved VB_LO from 2.37 V to 2.35 V. At 2.37 V the quad's floor at fast_active
  would be +0.028 V.
