# gilbert_core

The Gilbert core of rx_mixer: npn13G2 quad Q3..Q6 over the npn13G2 pair Q1, Q2, rppd loads RL
and degeneration RE, 1 pF cap_cmim on each output. It has no tail device: its benches feed TAIL
from an ideal current source. Sizes: sizing/gilbert_core.yaml, written by `lean-bias size
mixer` (the sizing note).

## Devices

| device | kit device | size | value (kit formula) |
|---|---|---|---|
| Q3..Q6 | npn13G2 | each two units of Nx = 1, le 0.9 um | 0.5 mA a device at balance |
| Q1, Q2 | npn13G2 | each two units of Nx = 2 | 1.0 mA a device at balance |
| RL1, RL2 | rppd | w 2.0 um, l 6.71 um, b 0 | 904.7 ohm |
| RE1, RE2 | rppd | w 4.0 um, l 2.57 um, b 0 | 184.3 ohm |
| C1, C2 | cap_cmim | 25.77 x 25.77 um | 1.000 pF |
| dummies | npn13G2 Nx = 1 (6), rppd (4) | as their rows | C, B, E and both rppd ends on VSS |

## Layout

- Floor plan and routing: the generator's docstring (layout/gilbert_core.py).
- Quad: a 2 x 4 array. Row A is Q3A Q5A Q6A Q4A and row B is Q4B Q6B Q5B Q3B. Each device's
  two units sit at diagonally opposite places, so all four devices share one centroid. In pair
  terms (QEP = A, QEN = B) each row reads A B B A. In LO phase each column holds one LOP and one
  LON base. The plan writes ABBA / BAAB; with four devices of two units each, that order puts
  each device's centroid one column off the centre.
- Input pair: Q1A Q2A Q2B Q1B (ABBA) in one row. One dummy npn13G2 at each end of each row.
- Resistors: RDL1 RL1 RL2 RDL2 and RDE1 RE1 RE2 RDE2.
- Guard ring: a closed p+ ring (Activ 1.0 um, pSD, one row of Cont, Metal1 1.0 um) on VSS
  around every device. It is drawn without the kit's Substrate marker, so the kit's LVS
  extracts no ptap1. The schematic therefore holds no ptap1, and every npn13G2 substrate pin is
  on VSS.
- Channels: in every channel the two tracks of a P/N pair lie side by side between 0.5 um VSS
  shield tracks and span the same x. Which of the two is nearer to the row it serves alternates
  from one channel to the next (LO, OUT) or between the lower and upper groups (QE, IE), and a
  stub to the nearer track runs on over its partner's, so both stubs have the same length. The
  shields run from the ring's left side, where a stack ties them to it, to past the last
  Metal4 column.
- Metal4 columns: each pair's two columns sit between VSS columns (left: VSS, LON, LOP, VSS;
  right: IEP, IEN, VSS, QEP, QEN, VSS, OUTP, OUTN, VSS), which tie to every shield they cross.
  The quad emitters' jumpers come in equal numbers for QEP and QEN.
- Caps: outside the ring, on its right, mirrored about the middle of the OUT columns so that
  neither column runs past its tracks. The top plates (TopMetal1) reach OUTP and OUTN through a
  Metal5 strap and a stack.
- Cap return and the VSS pin: both bottom plates (Metal5) join a 3 um Metal5 bar right of the
  caps, which holds the VSS pin. The ring reaches the pin on a Metal5 strap of its own between
  the caps, so the caps' current does not flow in the ring, which stays the substrate tie.
- Labels: every port is labelled on its metal in the top cell, and so are the inner nets QEP,
  QEN, IEP and IEN.
- Area: 10446 um2 (signoff figure gilbert_core.area_um2; 7521 um2 before the shields).
- Wiring capacitance: 314.3 fF (gilbert_core.wiring_fF; 200.7 fF before the shields).

## Checks

| check | result | run |
|---|---|---|
| DRC, the kit's deck (signoff drc) | clean | clean-clone CI run of 2026-12-21 |
| signoff lvs, pex (parasitics = "rc") | pass: 314.3 fF and 166 wire resistors | same |
| the balance check (`make balance`) | pass, 9 figures (below) | same |
| planted fault fixed_track_order (signoff faults) | caught: the balance check fails | same |
| the kit's KLayout LVS (`make lvs-kit`) | match, 15 device pairs, 13 net pairs | same |

signoff's pex notes that Magic extracts no resistance in the wires to an npn13G2. The wires
between rppd, cap_cmim and pins carry their resistance; those that end on an npn13G2 terminal
carry capacitance only (pending row extraction:gilbert_core:wire_r).

## Conversion gain

Conditions: bench-side 2.0 mA tail; LO 0.316 V peak differential at 2.400 GHz on VB_LO
(2.35 V); RF 1 mV peak EMF at 2.401 GHz through 50 ohm in total on VB_RF (1.69 V); IF 1 MHz
over one whole IF period after 20 ns; 20 ps maximum step (benches/core_gain.sp, whose bias
lines `lean-bias size mixer` writes). OUTP and OUTN carry no other load; what may load them
in rx_mixer is in the sizing note, section "Gain, predicted and simulated".

| corner | extracted, "rc" | schematic | hand, schematic | hand, extracted wiring | before the re-sizing, "rc" | first cut, "rc" | first cut, "c" | project row core_gain (stretch) |
|---|---|---|---|---|---|---|---|---|
| tt | 7.869 dB | 8.078 dB | 8.089 dB | 7.853 dB | 7.757 dB | 6.967 dB | 7.163 dB | >= 6 dB |
| ss_hot | 7.659 dB | 7.856 dB | 7.890 dB | 7.684 dB | 7.548 dB | 6.759 dB | 6.937 dB | >= 6 dB |
| ff_cold | 8.096 dB | 8.320 dB | 8.308 dB | 8.034 dB | 7.985 dB | 7.191 dB | 7.411 dB | >= 6 dB |

- "rc": `signoff run signoff/rx_mixer.toml` on the re-sized record (RE 184.1 ohm, VB_LO
  2.35 V), 2026-12-21 (build/signoff/rx_mixer/spec/values.csv).
- Schematic: the core_gain deck on the schematic netlist at each corner, from the LO sweep of
  studies/switching/run.py (LO 0.316 V), same day.
- Hand: `lean-bias predict gilbert_core --extracted` (the analysis note, sections "Switching of
  the quad pair", "Extracted wiring" and "gilbert_core at its own operating point"). `make
  predict` and `make explain` hold the schematic prediction within 1 dB and the one with the
  extracted wiring within 0.2 dB of the "rc" figures at each corner.
- Before the re-sizing: the sized core with mirrored routes (RE 187.0 ohm, VB_LO 2.37 V), the
  clean-clone CI run of the balance landing. The balance repair had moved the gain by +0.005,
  +0.004 and +0.010 dB.
- First cut (RE 208 ohm, RL 900 ohm, VB_LO 2.4 V, VB_RF 1.7 V): the clean-clone CI runs of the
  first landing ("c") and of the tables landing ("rc").

## P/N balance (design review R17, R18)

The balance check (`make balance`, lean_bias/checks/balance.py) reads signoff's rc-extracted
netlist. For each pair it sums the wiring capacitance of each net, to ground and to every other
net, and takes the imbalance (P - N) / ((P + N) / 2). It also takes the differential coupling of
the LO pair into OUT and into QE, C(LOP, XP) + C(LON, XN) - C(LOP, XN) - C(LON, XP), and the
resistance from each cap's bottom plate to the VSS pin. Limits: 3 % a pair, 0.2 fF a coupling,
2 ohm a cap return. Its figures before and after the mirrored routes:

| figure | before: P / N | before | after: P / N | after |
|---|---|---|---|---|
| OUTP / OUTN | 43.40 / 45.32 fF | -4.33 % | 62.35 / 62.98 fF | -1.01 % |
| LOP / LON | 23.15 / 22.23 fF | +4.04 % | 33.44 / 33.13 fF | +0.93 % |
| QEP / QEN | 44.38 / 38.89 fF | +13.18 % | 55.51 / 55.61 fF | -0.17 % |
| IEP / IEN | 21.68 / 24.24 fF | -11.17 % | 29.72 / 29.98 fF | -0.86 % |
| RFP / RFN | 10.69 / 7.81 fF | +31.14 % | 13.45 / 13.43 fF | +0.17 % |
| LO into OUT | | -0.838 fF | | +0.027 fF |
| LO into QE | | -1.328 fF | | -0.058 fF |
| cap return C1, C2 | | 10.19, 10.18 ohm | | 0.41, 0.41 ohm |

- Before: `python -m lean_bias.checks.balance` on the extraction of the sized core with the
  first routing (`signoff run`, 2026-12-21, before the repair). After: `make balance` in the
  clean-clone CI run of 2026-12-21 for this landing.
- A hand sum of the five capacitors on RFN in the same extraction, 4.830 fF (to RFP) + 6.279
  (VSS) + 1.982 (IEN) + 0.273 (IEP) + 0.068 (QEN), gives 13.43 fF, as the check does.
- The planted fault fixed_track_order (tests/faults/fixed_track_order.patch, a [[fault]] of
  signoff/rx_mixer.toml) puts channel ch1 back to the first core's track order. signoff
  re-extracts the copy and the balance check fails it: LO into QE -1.681 fF, LOP / LON +4.15 %,
  QEP / QEN -3.18 %.

A second deck on the extracted core, core_balance (benches/core_balance.sp, two project stretch
rows), runs two copies of the core on one LO. The first has no RF: the mean of its differential
output is the LO-only offset. The second takes a common-mode RF tone of 1 mV peak at 2.401 GHz:
the 1 MHz part of its differential output is the common-mode RF in the IF.

| corner | offset, before | offset, after | CM RF to IF, before | CM RF to IF, after |
|---|---|---|---|---|
| tt | -128.3 uV | +48.1 uV | -67.0 dB | -62.2 dB |
| ss_hot | -152.4 uV | +46.6 uV | -63.1 dB | -61.0 dB |
| ff_cold | -109.4 uV | +49.2 uV | -68.3 dB | -63.2 dB |

- Before: `signoff sim signoff/rx_mixer.toml core_balance` on the sized core with the first
  routing, with an earlier form of the deck that took the offset from the core with the tone.
  On the repaired core the two forms agree within 0.01 uV and 0.03 dB. After: `signoff run
  signoff/rx_mixer.toml`, clean-clone CI run of 2026-12-21. The schematic gives 0.000 uV and
  -225 dB (`signoff sim ... core_balance --corner tt --schematic`, earlier form).
- The offset falls to a third, and is now set by the wire resistance of the load and supply
  paths. With those resistors shorted it is -4.8 uV at tt (`.venv/bin/python
  studies/balance/run.py`, which edits signoff's extracted deck at tt).
- The common-mode RF into the IF rose by 4.8 dB at tt. The same study puts it on the
  capacitance of the IE nets: without any wiring capacitance it is -109 dB, and without the
  capacitors of IEP and IEN -69.9 dB. IEP has 0.20 fF (1.4 %) more to VSS than IEN. Before the
  repair a resistance mismatch in the degeneration paths happened to cancel part of it.
  With 7.76 dB of gain, -62.2 dB is a CMRR of about 70 dB, against the 34 dB of the locked
  stretch row cmrr.
- One attempt to even out the IE nets, emitter lines turned toward the row centre in the right
  half of each row, made QE +2.58 % and IE +2.48 %, with IEP 0.52 fF over IEN to VSS. It was
  taken back.

## Wire resistance at the npn13G2 terminals (stand-in, pending row extraction:gilbert_core:wire_r)

The generator enters each drawn route into a graph of resistors: Metal length / width x the
sheet resistance, and cuts at 9 ohm (Via1..Via3) and 17 ohm (Cont). The sheet resistances are
the typical ones of the kit's Magic extraction rules. For each net, the graph gives the worst
path between two device terminals. It is a single path, so it is an upper bound. The graph is
built by `make build` into build/gds/gilbert_core.routes.json. tests/test_routes.py checks the
TAIL path against a hand calculation of 7.235 ohm.

| net | from | to | ohm |
|---|---|---|---|
| LON | Q4A.B | Q5B.B | 18.52 |
| LOP | Q6A.B | Q3B.B | 18.23 |
| QEP | Q1A.C | Q4B.E | 16.45 |
| OUTP, OUTN | Q3A.C, Q4A.C | RL1, RL2 bottom | 13.99 |
| QEN | Q2A.C | Q6B.E | 13.11 |
| RFP | Q1A.B | Q1B.B | 10.20 |
| IEP | Q1B.E | RE1 top | 9.88 |
| IEN | Q2B.E | RE2 top | 8.39 |
| RFN | Q2A.B | Q2B.B | 8.17 |
| TAIL | RE1 bottom | RE2 bottom | 7.24 |
| VDD | RL1 top | RL2 top | 7.12 |

- The emitter path IEP is 9.88 ohm against RE 184 ohm (5.4 %).
- IEP and IEN differ by 1.5 ohm because each emitter leaves its device on the device's right
  side.
- `.venv/bin/python studies/wire_r/run.py` puts half of each net's worst path in series with
  every terminal of that net, on the schematic at tt. On the first cut the gain moved from
  7.145 dB to 6.860 dB (-0.28 dB); the sizer takes this 0.28 dB off its block gain.
- The "rc" extraction moves core_gain by -0.196 dB (tt), -0.178 dB (ss_hot) and -0.220 dB
  (ff_cold) against "c". It carries the wires without an npn13G2 terminal (loads, degeneration,
  caps, pins); the stand-in carries every terminal, npn13G2 included, as a single worst path,
  an upper bound. The two are not additive: the stand-in counts the RL and RE terminal wires
  that "rc" now extracts.
