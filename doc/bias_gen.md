# bias_gen

bias_gen makes every bias of rx_mixer from one npn13G2/rppd reference: the fixed part of the
core's tail, the DAC's gate line, the CMFB's reference drop and its amplifier current, and
VB_LO and VB_RF. `lean-bias size bias --legs tail,dac,cmfb --ripple 1MHz` sizes it from
sizing/legs.yaml (written by `size mixer`), the device tables and the locked corners, and writes
sizing/bias_gen.yaml, xschem/bias_gen.sch, its symbol and the bias lines of the bias bench.
`make build` runs it with `--check`. layout/bias_gen.py draws the cell from the record.

## Ports

| pin | leg | what it carries |
|---|---|---|
| VDD, VSS | | supply |
| TAIL | tail | sink of the fixed tail, into the core's TAIL pin |
| DACG | dac | the DAC units' PMOS gate line, filtered to VDD (the dac cell's note gives the units) |
| CMREF | cmfb | VDD less the CMFB's reference drop, filtered to VDD |
| CMI | cmfb | sink for the CMFB amplifier, one reference current |
| VBLO, VBRF | vb_lo, vb_rf | base bias of the quad and the input pair, from followers |

## Topology

- Reference. Q1 (one Nx 1 unit) and Q2 (eight units around it), each diode-connected, so every
  npn13G2 has V_CE = VBE at any supply. R1 sits above Q2. R2A and R2B hang from nodes A (Q1)
  and B (R1, Q2). The PMOS mirror MP1/MP2 sets equal branch currents, and the matched NMOS pair
  MN1/MN2 holds B at A. Each branch then carries I = VT ln 8 / R1 + VBE / R2. R2/R1 comes from
  dVBE/dT of the npn13G2 tables, so the sum is nearly flat in temperature.
- Cascodes. Every PMOS on PG, MP1 and MP2 included, has a PMOS cascode (MP1C, MPTC and so on,
  each in its own NWell on its source) whose gate is PC. PC sits one VSG under VDD: the diode
  MPB is fed by RPC, 210 kohm of rppd to VSS. So each copy's drain follows VDD, and PG's
  gate-drain overlap no longer sees a VSS-referenced node (design review R33). MP1 and the
  copies all sit at the same VSD, 0.35 V at tt (0.29 to 0.41 V over the corners and crossings),
  so the ratios hold without the mirror's VSD error.
- Start-up. MS2, a weak PMOS pull-up (0.5/20 um), lifts SU while the reference is off, and MS1
  (2/1 um) then pulls PG down. QS, an npn13G2 on node A beside Q1, copies Q1's current through
  its cascode MS3 (4/1 um, gate NG), so SU falls as soon as the reference runs. MS2's current
  flows for as long as the reference runs. A timer and three switches help the legs up; the
  section "Start-up" below gives them and the bench.
- Legs. Each leg takes its own cascoded PMOS copy of PG, so a fault in one leg moves no other.
  - tail: an NMOS diode, a 209 kohm/7.36 pF filter to VSS, and the sink MNT.
  - dac: an NMOS diode and sink pull the DAC unit's current through MPDD, one DAC unit wired as
    a diode from VDD. The gate line goes through a 40 kohm filter onto 7 cap_cmim tied to VDD.
    Each cap's top plate carries the gate line and its Metal5 bottom plate VDD (design review
    R26).
  - cmfb: an NMOS sink pulls one reference current through RDROP (rppd at RL's width, so the
    drop tracks RL) from VDD. It is filtered to VDD. MNCI is the amplifier's sink.
  - vb_lo and vb_rf: a PMOS copy drives the set resistor and the replica MP*R. The replica's
    current is pulled out again at its gate by an NMOS sink, so the set resistor carries one
    reference current. The replica's gate goes through a 301 kohm/7.36 pF filter to the
    follower MP*F. The follower's VSG cancels the replica's, and its source carries VBLO or
    VBRF. The followers' source feeds MPLS and MPRS take their gate from PGF, PG behind a
    275 kohm filter to VDD (70 kHz at tt), not from PG itself.
- The rppd chains that hang from VDD-referenced nodes (RDROP, RFCMFB, RFDAC, RFPG, RPC) have
  their bulk on VDD. In the layout they lie on an NWell tied to VDD; the kit's LVS joins the
  rppd's substrate terminal to that NWell.

## Sizing

`lean-bias size bias` on the committed legs, 2026-12-22:

| figure | value | from |
|---|---|---|
| reference | 20.00 uA at tt (6.64 uA PTAT + 13.36 uA VBE/R2) | legs.reference_ua |
| R1, R2 | 8 778 ohm, 53 795 ohm (rppd w 0.5 um) | R2/R1 = 6.13 for dVBE/dT -1.098 mV/K |
| reference mirror | MP1, MP2 55.05/2 um; MN1, MN2 16.42/2 um | gm/ID 8 /V |
| cascodes | 26.09/1 um a unit copy, scaled with each copy | gm/ID 8 /V at L 1 um |
| cascode gate | MPB 4.65/2 um at 10 uA, RPC 210 kohm | VSG_b = cascode VSG + 0.35 V at tt |
| tail sink MNT | 563.16/2 um, 57 fingers | gm/ID 6 /V; 0.38 V of the 0.69 V tail node at tt |
| dac filter | 40 kohm, 7 x 70 x 70 um cap_cmim (51.5 pF) | 45 fF of gate line to VSS within 2 uA/V of full-scale ripple |
| other filters | 209 to 309 kohm, one 70 x 70 um cap_cmim each | pole 70 kHz at tt with the gates on the line counted |
| bias_gen supply | 290 uA at tt | reference, copies, followers and the cascode gate |

The sizer refuses a sizing that leaves a mirror, copy, cascode or sink without headroom at any
corner or crossing at 3.3 V, gives any npn13G2 a V_CE above 1.5 V at 3.6 V, or puts a pole
above 80 kHz at tt or 100 kHz at ff_cold. The least headroom margin is +0.080 V, on MP1C at
ff_hot (0.369 V against 0.289 V). The copies themselves keep at least +0.082 V (ss_cold).

## Legs, predicted and simulated

Each leg's output goes into a source at its operating voltage: TAIL at the stack's tail node
(0.687 V at tt), CMI at 1.0 V, and a full-scale DAC replica (15 units) with its drain 0.9 V
under VDD. The schematic figures come from `make explain` (the bias bench on bias_gen's
schematic), 2026-12-22; tests/test_bias_bench.py holds each leg within 10 % in the pytest of
this landing.

| leg | tt, predicted | tt, schematic | ss_hot, predicted | ss_hot, schematic | ff_cold, predicted | ff_cold, schematic |
|---|---|---|---|---|---|---|
| tail | 1.403 mA | 1.422 mA | 1.269 mA | 1.293 mA | 1.567 mA | 1.579 mA |
| dac, full scale | 272.8 uA | 275.9 uA | 245.4 uA | 249.1 uA | 306.7 uA | 309.0 uA |
| cmfb drop | 0.900 V | 0.908 V | 0.898 V | 0.911 V | 0.905 V | 0.907 V |
| VB_LO | 2.350 V | 2.349 V | 2.365 V | 2.379 V | 2.338 V | 2.320 V |
| VB_RF | 1.690 V | 1.690 V | 1.696 V | 1.706 V | 1.687 V | 1.675 V |

- Every leg lies within 2 % of its prediction.
- `size bias` runs the core's stack again on its own VB_LO, VB_RF and CMFB drop at each corner
  and crossing, and refuses a miss. The worst margin is +0.032 V (input V_CE, ff_cold, code
  -15, LO crossing, 3.3 V, -2 sigma).
- Reference drift between ss_cold (-40 C) and ss_hot (85 C): the hand sum drifts -113 ppm/C,
  the schematic -33 ppm/C (tests/test_bias_bench.py). Listed as miss:bias:reference_drift.

## Supply rejection

The five leg rows of signoff/rx_mixer.toml are binding at 1 MHz. The tail limit is 1.5 times
the tail's worst extracted corner (5.42 uA/V at ff_cold), so that a cut tail cap fails it at
every corner. The others are the first sizing's budgets.

| leg | limit | predicted, tt | schematic, tt | extracted, tt / ss_hot / ff_cold | cap cut, tt / ss_hot / ff_cold |
|---|---|---|---|---|---|
| tail | 8.1 uA/V | 2.87 uA/V | 2.88 uA/V | 4.44 / 3.70 / 5.42 uA/V | 13.4 / 12.3 / 14.9 uA/V |
| dac, full scale (replica) | 3.523 uA/V | 2.23 uA/V | 0.98 uA/V | 1.97 / 1.49 / 2.69 uA/V | 12.2 / 10.6 / 14.3 uA/V |
| cmfb drop | 9.133 mV/V | 3.48 mV/V | 3.23 mV/V | 4.40 / 3.73 / 5.35 mV/V | |
| VB_LO | 21.53 mV/V | 4.79 mV/V | 3.56 mV/V | 6.84 / 6.24 / 7.60 mV/V | |
| VB_RF | 14.36 mV/V | 3.44 mV/V | 2.78 mV/V | 5.67 / 5.20 / 6.28 mV/V | |

- Extracted figures are from the clean-clone CI run of 2026-12-22 (`signoff run`,
  spec/values.csv),
  the cap-cut ones from `signoff sim` on the copies patched by tests/faults/open_filter_cap.patch
  and open_tail_filter_cap.patch. The schematic ones are `signoff sim ... bias --schematic`.
- The first extraction read tail 21.5, dac 6.23 uA/V, cmfb 19.6, VB_LO 24.1 and VB_RF
  20.1 mV/V at tt, 2 to 4 times over.
- The dac figures are taken into the bias bench's 15-unit replica of the cell, its drain 0.9 V
  under VDD. Into the replica the dac leg meets the 2.0 uA/V of the 55 dB share of the PSRR
  budget at tt and ss_hot, not at ff_cold. With the dac cell on DACG the full-scale ripple is
  higher at every corner, since the cell adds its own supply path (VC and the on switches'
  gates, the dac note, section "Sizing"): the 2.0 uA/V share is met at no corner, and the
  row's 3.523 uA/V is exceeded at tt and ff_cold (miss:bias:dac_leg_55db). About half of the
  replica's figure is DACG's 26.1 fF to VSS, and most of that is Magic's fringe from each
  cap_cmim's TopMetal1 plate to the substrate. A lone cap_cmim extracted by Magic shows 9.9 fF
  from its top plate to the substrate with or without a Metal5 sheet 9 um past its edges,
  although its own Metal5 bottom plate lies under the whole plate.
- The hand transfer of the sizer is held against the schematic only (tail and dac within 3 dB,
  tests/test_bias_bench.py). Holding it against the extracted cell is the next issue's work.

### Capacitance of the bias nets

Wiring capacitance in fF read from signoff's rc netlist at tt by `studies/bias_rails/run.py`,
before (the landed cell, signoff run of 2026-12-22 on main 7e66404) and after the redraw:

| net | to VDD, before / after | to VSS, before / after | to VSS-referenced nets, before / after |
|---|---|---|---|
| PG | 247.8 / 211.0 | 58.8 / 28.8 | 111.0 / 2.3 |
| DACG | 36.1 / 110.3 | 67.9 / 26.1 | 18.7 / 0.0 |
| CMREF | 5.2 / 18.6 | 9.2 / 4.7 | 2.2 / 0.0 |
| CR | 1.0 / 10.1 | 10.7 / 5.8 | 5.2 / 0.8 |
| NTF | 1.2 / 0.5 | 179.8 / 188.9 | 42.5 / 56.8 |
| GLF | 0.7 / 0.4 | 26.8 / 46.9 | 19.5 / 64.9 |
| GRF | 0.0 / 0.6 | 33.3 / 83.7 | 26.6 / 49.9 |

- The VDD-referenced nets moved their capacitance to VDD and to each other. PG's largest
  coupling to a VSS-referenced net is now 1.1 fF (NG).
- The VSS-referenced filtered lines gained capacitance to VSS and to other VSS-referenced nets,
  which costs nothing: their caps are to VSS.
- PC (the cascode gate line) holds 44.3 fF to VSS. It moves the copies only through their VSD,
  which the cascodes make a small term.

## Start-up

The reference as first landed never started in a supply ramp: with R2A = R2B it has a second
state at low current, and the ramp left it there, with PG at 2.94 V, no tail and the quad at
3.57 V of V_CE. MS3 then sensed NG alone. We added:

- QS and MS3: QS copies Q1's current from node A, so SU stays up until the reference carries
  current, not until NG moves.
- The timer: MSTD (0.5/4 um, a copy of PG) charges MCT, a 10.75/10 um MOS cap (two fingers)
  of about 0.5 pF, on T; MTR holds T at 0 while SU is up. Two inverters read T: EB trips low
  (MGP 0.5/4 um, MGN 4/1 um), EN trips high (MEP 4/1 um, MEN 0.5/4 um); MBP/MBN give ENB.
- The boost, while EB is high: MSB (4/1 um) pulls PG down, MSC (1/2 um) pulls the cascode gate
  PC down, MSF (4/1 um) pulls PGF down. EB falls at 0.58 to 0.59 us of the 1 us ramp (the
  signoff run of 2026-12-22, three corners).
- The filter switches, while EN is high: one across each filter resistor, NMOS 2/0.5 um on EN
  for the lines filtered to VSS (NTF, GLF, GRF), PMOS 4/0.5 um on ENB for those filtered to VDD
  (DACG, CMREF), both on PGF. EN falls at 5.7 to 7.2 us (same run); the filters then take
  over.

`size bias` sizes these from the spec (bias_gen.startup_timer_pf 0.5 pF, boost_w_um 4 um,
startup_ua 75 uA, supply.ramp_us 1 us), writes the bench's ramp and length, and predicts each
line's 10 to 90 % charge time as 0.8 C dV / 75 uA and the tail as VDD passes 3.2 V (its leg's
operating point).

### The startup bench

benches/startup.sp joins bias_gen and gilbert_core: VDD from 0 to 3.6 V in 1 us, the core's LO
and RF bases on VBLO and VBRF (no swing), its tail on bias_gen's TAIL, DACG into a full-scale
replica of the DAC (15 units, drain at 0.75 VDD), CMI into 1.0 V. The run is 15 us with a 1 ns
maximum step: the ramp and five time constants of the slowest filter at its slowest corner.
lean_bias.startup prints the largest V_CE of every npn13G2 of both cells with its time, each
leg's time to come within 1 % of its final value, the reference's settling time, each line's
charge time and the tail at 3.2 V. A leg's final value is the run's last point; it must lie
within 10 % of `size bias`'s value at the corner (or the cell is not running) and the leg must
stay within 1 % of it over at least the run's last third (or it is still moving).

- The first form of the bench took each final value from an .op at 3.6 V. On the no_startup
  copy the .op has two solutions, off and running, and failed to converge at one corner or
  another as the deck changed (ss_hot, then ff_cold, then tt), which voids the run, so a fault
  read as an error and not as a failed row. The last point needs no .op. On the built cell the
  two forms agree: the last point lies 0.01 to 0.08 % from the .op at the three corners.

Extracted bias_gen and gilbert_core, the signoff run of 2026-12-22 behind this landing
(`signoff run signoff/rx_mixer.toml`, the startup bench's run logs):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| largest V_CE, quad | 1.443 V at 6.84 us (Q3 to Q6 alike) | 1.418 V at 0.45 us (Q3A/B, Q4A/B) | 1.530 V at 5.90 us (Q3 to Q6 alike) |
| quad V_CE at the end, 3.6 V | 1.432 V | 1.366 V | 1.516 V |
| largest V_CE in bias_gen | 0.771 V (Q1) | 0.720 V (Q1) | 0.875 V (QS) |
| tail within 1 % | 1.98 us | 2.39 us | 1.67 us |
| dac within 1 % | 3.52 us | 4.60 us | 2.47 us |
| cmfb within 1 % | 2.60 us | 3.15 us | 2.15 us |
| VB_LO within 1 % (startup_time, the slowest leg) | 3.94 us | 4.98 us | 3.12 us |
| VB_RF within 1 % | 3.61 us | 4.43 us | 2.94 us |
| reference (CMI) within 1 % | 6.67 us | 7.33 us | 5.79 us |
| tail as VDD passes 3.2 V | 3.72 mA | 3.52 mA | 3.52 mA |
| final value against `size bias` | -0.6 to +2.6 % | -0.7 to +2.7 % | -1.6 to +2.5 % |

- At tt and ff_cold the largest V_CE comes when EN opens the switches: the EN lane couples
  about 24 fF into GLF, VB_LO dips and the quad rises 11 to 14 mV over its end state. At
  ss_hot it comes at 0.45 us, as QS kicks the reference at 1.6 V of VDD.
- At ff_cold the end state alone is over the 1.5 V row: the bench's tail is bias_gen's tail
  leg, 1.543 mA, without the CMFB's share, so OUTP sits 0.635 V under VDD where CMREF asks for
  0.9 V. The same end state misses the row at ss_cold, a crossing of the design intent outside
  the bench's three corners. startup_vce stays open at ff_cold (rx_mixer:spec:startup_vce)
  until the cmfb cell joins the bench. Five designs were tried: the switches and the QS kick
  alone gave 1.76 to 1.98 V, with the PG boost 1.54 to 1.67 V, with the PC pull and a switch
  on PGF 1.44 to 1.53 V (extracted), with MSF 1.445, 1.375 and 1.532 V (tt, ss_hot, ff_cold),
  and with the smaller timer the figures above.
- The tail reaches 2.2 to 2.8 times its operating point as VDD passes 3.2 V: the reference
  overshoots after the boost ends (CMI 49.1 uA against 20.3 uA at tt), and the tail follows
  it. The plan asks for about 1 mA there (design review R21); the prediction, the leg's
  operating point, misses (miss:startup:tail_at_3v2, sizer:startup_tail_at_3v2:*).
- The planted case no_startup cuts MS1, MSB and MSF from PG and PGF; the legs never come
  within 1 % and startup_settled fails.

### Supply rejection with the start-up

The start-up parts cost supply rejection. The bias bench on the extracted cell (the signoff run
of 2026-12-22 behind this landing) against the cell before them (the clean-clone CI run of the
redrawn bias_gen, 2026-12-22; tt again by signoff sim of the bias bench on main fa02bec, the
same 4.44 uA/V):

| leg | with the start-up, tt / ss_hot / ff_cold | before, tt / ss_hot / ff_cold | limit |
|---|---|---|---|
| tail | 5.17 / 4.37 / 6.22 uA/V | 4.44 / 3.70 / 5.42 uA/V | 8.1 |
| dac (replica) | 2.17 / 1.65 / 2.94 uA/V | 1.97 / 1.49 / 2.69 uA/V | 3.523 |
| cmfb | 4.92 / 4.23 / 5.86 mV/V | 4.40 / 3.73 / 5.35 mV/V | 9.133 |
| VB_LO | 8.80 / 8.09 / 9.66 mV/V | 6.84 / 6.24 / 7.60 mV/V | 21.53 |
| VB_RF | 7.43 / 6.85 / 8.13 mV/V | 5.67 / 5.20 / 6.28 mV/V | 14.36 |

- Every row holds. The dac row reads the 15-unit replica; with the dac cell in its place the
  dac leg's ripple is higher at every corner (section "Supply rejection",
  miss:bias:dac_leg_55db).
- The first timer (MSTD 2/4 um on 2 pF) gave a tail of 5.78 uA/V at tt. MSTD sits in triode
  with T at VDD, so half its channel couples PG to T, and T's cap holds T to VSS at 1 MHz. A
  0.5/4 um copy on 0.5 pF gives 5.17 uA/V.
- The rest is wiring. `studies/bias_rails/run.py` gives PG 37.9 fF to VSS against 28.8 fF
  before, PGF 18.7 against 11.6 fF and PC 48.1 against 44.3 fF: the stubs of the NMOS
  devices on these nets (MSB, SWPGN, MSF, MSC; MS1's was there before) cross the substrate.
  A PMOS pull-down with its bulk on VDD would keep them over the VDD well; we have not tried
  it.

### Charge times, predicted and simulated

`make explain` sets each line's charge time beside the extracted bench (the signoff run of
2026-12-22 behind this landing); 20 % is the tolerance, counted on the simulated figure:

| line | level, tt | predicted tt / ss_hot / ff_cold | extracted tt / ss_hot / ff_cold |
|---|---|---|---|
| NTF (tail) | 0.920 V | 0.107 / 0.115 / 0.098 us | 0.114 / 0.130 / 0.099 us |
| DACG (dac) | 0.864 V | 0.521 / 0.562 / 0.475 us | 0.893 / 1.284 / 0.514 us |
| CMREF (cmfb) | 0.900 V | 0.071 / 0.078 / 0.064 us | 0.157 / 0.159 / 0.160 us |
| GLF (vb_lo) | 1.558 V | 0.126 / 0.140 / 0.112 us | 0.329 / 0.347 / 0.316 us |
| GRF (vb_rf) | 0.898 V | 0.072 / 0.081 / 0.065 us | 0.193 / 0.197 / 0.203 us |
| PGF (followers' feeds) | 0.865 V | 0.076 / 0.082 / 0.070 us | 0.057 / 0.068 / 0.047 us |

- NTF holds at the three corners and DACG at ff_cold; the other 14 charge times and the three
  tail figures are outside, each a sizer:startup_* row of the pending list with both values.
- GLF and GRF follow the supply ramp, not a current: 0.8 of the level at 3.6 V/us is 0.35 and
  0.20 us. CMREF's drop grows with the reference, 0.16 us against 0.20 us on the ramp. DACG
  charges at about 44 uA at tt and 30 uA at ss_hot. MSF pulls PGF with 84 to 123 uA.
- On the schematic at tt (tests/test_startup.py; signoff sim --schematic, 2026-12-22): NTF
  0.119 us, within; the tail at 3.2 V 3.65 mA, outside.

### Other ramps

`bash studies/startup_ramps/run.sh` (signoff sim on the extracted cells, once, outside CI,
2026-12-22), 14 us after the ramp, and 30 us after the 100 ns ramp:

| ramp | corner | largest V_CE | legs within 1 % | tail at 3.2 V |
|---|---|---|---|---|
| 100 ns | tt | 2.62 V at 82 ns | still moving at 14.1 us; 14.42 us in the 30.1 us run | 0.015 mA |
| 100 ns | ss_hot | 2.83 V at 89 ns | still moving at 14.1 us; 17.89 us in the 30.1 us run | 0.076 mA |
| 10 us | tt | 1.445 V at 12.2 us | 9.79 us | 1.39 mA |
| 10 us | ss_hot | 1.386 V at 10.0 us | 10.02 us | 1.27 mA |

- A 100 ns ramp outruns the start-up: VDD is at 3.6 V before the reference runs, and the quad
  sees 2.62 to 2.83 V with the tail off (miss:startup:ramp_100ns). The legs then settle only
  after EN opens the switches, behind the 70 kHz filters.
- A 10 us ramp holds the row at tt and ss_hot; at ff_cold the end state misses it whatever the
  ramp (rx_mixer:spec:startup_vce). At tt the peak is again the opening of the switches.

### Charge at 0.45 us

Before the start-up was built, `studies/startup_charge/run.py` (the schematic's .op at tt, the
caps and gate loads that `size bias` counts) gave the charge each line needs and the current
that delivers it in 0.45 us:

| line | C | swing | charge | current for 0.45 us |
|---|---|---|---|---|
| NTF (tail) | 10.85 pF | 0.922 V | 10.0 pC | 22.2 uA |
| DACG (dac) | 56.51 pF | 0.865 V | 48.9 pC | 108.6 uA |
| CMREF (cmfb) | 7.36 pF | 0.908 V | 6.7 pC | 14.9 uA |
| GLF (vb_lo) | 7.55 pF | 1.558 V | 11.8 pC | 26.1 uA |
| GRF (vb_rf) | 7.55 pF | 0.898 V | 6.8 pC | 15.1 uA |
| PGF (followers' feeds) | 8.27 pF | 0.866 V | 7.2 pC | 15.9 uA |

## Layout

layout/bias_gen.py places every device of the record as an SG13_dev PCell in one column of
bands, in the record's order. Each terminal leaves its band on a Metal2 stub towards its net's
rail: nets referenced to VDD (VDD, PG, PGF, PC, DACG, DP, CR, CMREF and the cascodes' inner
nodes) to the right, every other net to the left. Each side has its own field of vertical Metal3
lanes between two rails of its own, so a lane of one kind never runs beside a lane of the other.

- The right field lies over an NWell tied to VDD under both VDD rails; Magic puts a lane's
  capacitance over it to the well, which is VDD. The PMOS bands on VDD widen their NWell to the
  column's edge under their right-hand stubs. The VDD-bulk rppd chains sit on an NWell of their
  own with an n+ tie.
- The VDD caps (7 dac, CMREF, PGF) stand in a column right of the right field, the VSS caps
  (tail, VB_LO, VB_RF) in one left of the left field. Each column has a Metal5 sheet on its rail
  9 um past the caps, past Magic's 8 um side halo. The top plates of the caps on one line hang
  from one TopMetal1 spine, reached by one TopMetal1 branch from the line's lane; the
  filter-cap faults cut that branch.
- The reference's npn13G2 form a 3 x 3 square, Q1 in the middle and the eight Q2 around it,
  with a dummy at each row end (QD1 to QD5, all terminals on VSS) but the last, where QS, the
  start-up's copy of Q1, stands. Each C pin climbs on Metal3
  to its net's Metal2 line in the channel above its row and each B pin drops to the channel
  below.
- MP1 and MP2 share one PCell of 12 fingers whose drains alternate. MN1 and MN2, whose sources
  differ, are four single-finger units in the order MN1 MN2 MN2 MN1.
- A MOS wider than 60 um of Activ is drawn as rows of fingers, each a band: MNT in three rows,
  and MPLX in two when the mirrors are 3 um long. A sink's source bar is doubled on Metal2.
- Every rppd chain runs as one segment a band, each joined to the next at alternate ends on
  Metal1, so only its two end nodes reach lanes.
- The NWell ties under the VDD rails are short pieces where no stub passes. A continuous
  contact column kept Magic's resistance extraction busy for ten minutes, when we stopped it.
- Area 324 040 um2 (signoff's figure, the signoff run of 2026-12-22 with the start-up;
  268 590 um2 before the start-up, 148 610 um2 before the redraw), most of it the caps:
  12 cap_cmim of 70 x 70 um, 58 800 um2 of MIM and 88.3 pF at tt (51.5 pF on DACG, 7.36 pF on
  each other line), in two columns with their sheets. DRC is clean on the kit's decks. signoff
  lvs and pex ("rc") pass, and the kit's KLayout LVS gives a match.
- The ring has the exposure that miss:layout:guard_ring_psd names for gilbert_core: a missing
  pSD strip on it is seen by no check until the layout check exists.

## Extracted

The signoff run of 2026-12-22 behind this landing, with the start-up (`signoff run
signoff/rx_mixer.toml`, the bias bench's run logs):

| figure | tt | ss_hot | ff_cold | predicted, tt |
|---|---|---|---|---|
| tail | 1.384 mA | 1.261 mA | 1.531 mA | 1.403 mA |
| dac, full scale | 275.2 uA | 248.1 uA | 308.8 uA | 272.8 uA |
| cmfb drop | 0.899 V | 0.902 V | 0.897 V | 0.900 V |
| VB_LO | 2.326 V | 2.356 V | 2.294 V | 2.350 V |
| VB_RF | 1.679 V | 1.695 V | 1.663 V | 1.690 V |
| reference drift (CMI, -40 to 85 C) | -52.7 ppm/C | -33.8 ppm/C | -66.3 ppm/C | |

- Every leg's DC figure is within 2.3 % of its prediction at the three corners; the largest
  is the tail at ff_cold, 1.531 against 1.567 mA.
- At the four crossings (`studies/bias_crossings/run.py` on the signoff run of 2026-12-22 with
  the start-up, once, outside CI) every leg row holds: tail 4.37 / 6.26 / 4.16 / 6.58 uA/V,
  dac 1.97 / 2.48 / 1.68 / 2.89 uA/V, cmfb 4.41 / 5.58 / 4.19 / 5.91 mV/V, VB_LO 7.79 /
  10.07 / 7.77 / 10.08 mV/V and VB_RF 6.60 / 8.45 / 6.60 / 8.45 mV/V (ss_cold / ff_hot /
  fast_active / slow_active), and every DC figure lies within 2.1 % of its prediction (the
  tail at slow_active, 1.531 against 1.564 mA).
- The bench's .op of the extracted cell failed to converge with KLU at ff_hot (default gmin),
  at ff_cold (gmin 1e-15 S) and, on the open_filter_cap copy, in the temperature sweep at
  -40 C (gmin 1e-10 S). The bench therefore runs on Sparse 1.3 with gmin 1e-10 S, which
  converged on all 13 decks tried (seven points, both cut-cap copies at three corners) and
  gave the same figures within 0.2 %, at about 29 s a run against 8 s.
