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
| RE1, RE2 | rppd | w 4.0 um, l 2.615 um, b 0 | 187.2 ohm |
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
- Caps: outside the ring, on its right. The top plates (TopMetal1) go to OUTP and OUTN through
  Metal4 and a stack. The bottom plates (Metal5) go to the ring through a stack.
- Labels: every port is labelled on its metal in the top cell, and so are the inner nets QEP,
  QEN, IEP and IEN.
- Area: 7521 um2 (signoff figure gilbert_core.area_um2).
- Wiring capacitance: 200.7 fF (gilbert_core.wiring_fF).

## Checks

| check | result | run |
|---|---|---|
| DRC, the kit's deck (signoff drc) | clean | clean-clone CI run of 2026-12-21 |
| signoff lvs, pex (parasitics = "rc") | pass: 200.7 fF and 203 wire resistors | same |
| the kit's KLayout LVS (`make lvs-kit`) | match, 15 device pairs, 13 net pairs | same |

signoff's pex notes that Magic extracts no resistance in the wires to an npn13G2. The wires
between rppd, cap_cmim and pins carry their resistance; those that end on an npn13G2 terminal
carry capacitance only (pending row extraction:gilbert_core:wire_r).

## Conversion gain

Conditions: bench-side 2.0 mA tail; LO 0.316 V peak differential at 2.400 GHz on VB_LO
(2.37 V); RF 1 mV peak EMF at 2.401 GHz through 50 ohm in total on VB_RF (1.69 V); IF 1 MHz
over one whole IF period after 20 ns; 20 ps maximum step (benches/core_gain.sp).

| corner | extracted, "rc" | schematic | hand prediction | first cut, "rc" | first cut, "c" | project row core_gain (stretch) |
|---|---|---|---|---|---|---|
| tt | 7.752 dB | 7.962 dB | 8.091 dB | 6.967 dB | 7.163 dB | >= 6 dB |
| ss_hot | 7.544 dB | | 7.951 dB | 6.759 dB | 6.937 dB | >= 6 dB |
| ff_cold | 7.975 dB | | 8.262 dB | 7.191 dB | 7.411 dB | >= 6 dB |

- "rc": `signoff run signoff/rx_mixer.toml` on the sizer's record, run of 2026-12-21
  (build/signoff/rx_mixer/spec/values.csv).
- Schematic: `signoff sim signoff/rx_mixer.toml core_gain --corner tt --schematic`, same day.
- Hand prediction: `lean-bias predict gilbert_core` from the device tables (the analysis note,
  section "gilbert_core at its own operating point"). `make predict` and `make explain` hold it
  within 1 dB of the "rc" figures at each corner.
- First cut (RE 208 ohm, RL 900 ohm, VB_LO 2.4 V, VB_RF 1.7 V): the clean-clone CI runs of the
  first landing ("c") and of the tables landing ("rc"). The sizer's shorter RE adds 0.79 dB at
  tt.

## Wire resistance at the npn13G2 terminals (stand-in, pending row extraction:gilbert_core:wire_r)

The generator enters each drawn route into a graph of resistors: Metal length / width x the
sheet resistance, and cuts at 9 ohm (Via1..Via3) and 17 ohm (Cont). The sheet resistances are
the typical ones of the kit's Magic extraction rules. For each net, the graph gives the worst
path between two device terminals. It is a single path, so it is an upper bound. The graph is
built by `make build` into build/gds/gilbert_core.routes.json. tests/test_routes.py checks the
TAIL path against a hand calculation of 7.235 ohm.

| net | from | to | ohm |
|---|---|---|---|
| LON | Q4A.B | Q5B.B | 17.74 |
| LOP | Q6A.B | Q3B.B | 17.45 |
| QEP | Q1A.C | Q3B.E | 13.60 |
| OUTP, OUTN | Q3A.C, Q4A.C | RL1, RL2 bottom | 13.59 |
| QEN | Q2A.C | Q6B.E | 12.66 |
| RFP | Q1A.B | Q1B.B | 10.08 |
| IEP | Q1B.E | RE1 top | 9.65 |
| IEN | Q2B.E | RE2 top | 8.16 |
| RFN | Q2A.B | Q2B.B | 8.06 |
| TAIL | RE1 bottom | RE2 bottom | 7.24 |
| VDD | RL1 top | RL2 top | 7.12 |

- The emitter path IEP is 9.65 ohm against RE 187 ohm (5.2 %).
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
