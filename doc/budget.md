# Budget

Cost of each run of a landing, counted as time points x ms a point (design review R1, R10).
Machine of these runs: 8 cores (`nproc`), ngspice 45 with one thread a run (`set num_threads=1`).

## ms a point

A 10 k-point transient (200 ns at the 20 ps maximum step: 10 008 points) of the extracted
gilbert_core at tt, on the deck and netlist that signoff wrote for core_gain:

    make budget        # python -m lean_bias.budget build/signoff/rx_mixer/spec/core_gain/tt --stop 200n

| run | points | seconds (wall, whole ngspice run) | ms a point |
|---|---|---|---|
| clean-clone CI run of 2026-12-21 (first), `make budget`, parasitics = "c" | 10 008 | 4.61 | 0.461 |
| clean-clone CI run of 2026-12-21 (with the wire-R study), `make budget`, "c" | 10 008 | 3.55 | 0.355 |
| same command, three runs in the work tree, with another ngspice run on the machine, "c" | 10 008 | 4.49, 4.36, 3.80 | 0.449, 0.436, 0.380 |
| clean-clone CI run of 2026-12-21 (tables and hand analysis), `make budget`, "rc" | 10 008 | 4.69 | 0.469 |
| clean-clone CI run of 2026-12-21 (size mixer), `make budget`, "rc", sized core | 10 008 | 3.36 | 0.336 |
| clean-clone CI run of 2026-12-21 (mirrored routes), `make budget`, "rc", 166 wire resistors | 10 008 | 2.43 | 0.243 |
| clean-clone CI run of 2026-12-21 (sizer accuracy), `make budget`, "rc", re-sized core | 10 008 | 7.63 | 0.762 |
| same command, two runs in the work tree after it, nothing else running | 10 008 | 6.05, 5.04 | 0.604, 0.504 |
| clean-clone CI run of 2026-12-22 (bias_gen laid out), `make budget`, "rc" | 10 008 | 4.89 | 0.488 |
| clean-clone CI run of 2026-12-22 (bias_gen redrawn), `make budget`, "rc" | 10 008 | 11.02 | 1.101 |
| clean-clone CI run of 2026-12-22 (bias_gen start-up, a9fc2d7), `make budget`, "rc" | 10 008 | 3.87 | 0.387 |

The core's netlist is the same in the last three rows; the rise to 1.101 ms came with the
redrawn bias_gen landing and was gone in the next (one run each, at the end of CI); we have
not traced it.

The plan's figure for an extracted netlist is 0.77 to 2.57 ms a point (design review R1); this
core, with no MOS and its 166 wire resistors, is below it. The figure doubled with the re-sized
core (RE 184.1 ohm, VB_LO 2.35 V) on the same routes, and the spec group of signoff went from
35 s to 77 s with it. Part of it is the bias: the same deck and netlist with VB_LO at 2.37 V
gave 0.447 ms a point against 0.647 ms at 2.35 V (one run each in the work tree), since the quad
runs 20 mV nearer saturation at the LO peak. The rest we have not traced.

## Tables

`make build` runs `lean-bias tables` once a device, each at tt, ss, ff and the spec's four
crossings, on 8 workers; one ngspice process a run, one thread each. Clean-clone CI run of
2026-12-21 (sizer accuracy), as `lean-bias tables` printed them:

| device | runs | points | wall |
|---|---|---|---|
| sg13_hv_nmos | 56 (8 lengths x 7 corners and crossings) | 1 223 376 (DC sweep points) | 8.6 s |
| sg13_hv_pmos | 56 | 1 223 376 | 9.4 s |
| npn13G2 | 21 (Nx 1, 2, 4 x 7) | 45 896 (22 948 .op and as many .ac) | 18.5 s |
| rppd | 7 | 7 (.op of 25 resistors each) | 0.1 s |

Each npn13G2 op starts cold, so a point there costs about 3 ms of one core against about 0.05 ms
for a step of a MOS DC sweep. Before the crossings the four took 3.5, 3.0, 7.7 and 0.1 s.

## Extracted size

Instances and wiring elements of signoff's rc netlists, counted by `studies/joined_cost/run.py`.
Magic extracts each MOS finger as an instance of its own.

| cell | MOS | npn13G2 | rppd | cap_cmim | wire R | C |
|---|---|---|---|---|---|---|
| bias_gen, first layout (signoff run of 2026-12-22 on main 7e66404) | 196 | 9 | 85 | 11 | 1 715 | 2 005 |
| bias_gen, redrawn with cascodes and rail lanes (signoff run of 2026-12-22) | 239 | 15 | 110 | 12 | 2 360 | 2 010 |
| bias_gen with the start-up (signoff run of 2026-12-22) | 259 | 15 | 110 | 12 | 3 240 | 2 200 |
| dac (signoff run of 2026-12-22) | 230 | 0 | 11 | 0 | 1 088 | 908 |
| gilbert_core | 0 | 14 | 8 | 2 | 174 | 101 |

The redraw added 11 cascodes (43 fingers), six dummy npn13G2, the cascode gate's rppd and the
PGF filter, and 645 wire resistors, most of them on the two lane fields. The start-up added
20 MOS fingers (the timer, its inverters, the boost and pull devices, seven filter switches),
QS in place of a dummy, and 880 wire resistors.

## Joined deck

`studies/joined_cost/run.py` joins the extracted bias_gen and gilbert_core in one deck at tt:
bias_gen's TAIL into the core, VBLO and VBRF under the LO and RF sources of core_gain, DACG
into a full-scale replica. One ngspice thread, KLU, nothing else running:

| run | netlists | points | seconds (wall) | ms a point |
|---|---|---|---|---|
| .op (dynamic gmin stepping) | redrawn bias_gen and the core | 1 | 2.06 | |
| .ac at 1 MHz from VDD | same | 1 | 1.57 | |
| transient, 20 ps maximum step | same | 2 008 | 29.41 | 14.6 |
| transient, 20 ps, KLU | first bias_gen and the core | 2 008 | 29.01 | 14.4 |
| transient, 20 ps, default solver | first bias_gen and the core | 508 | 22.08 | 43.5 |

The plan's 5.4 to 6.8 ms a point with KLU (design review R39) is not reached on this machine:
a point costs 14.4 ms on the first cell and 14.6 ms on the redrawn one, which has 43 more MOS
fingers. Model evaluation takes 18.0 of the 27.1 s of
a 2 000-point KLU run. Each figure is one run; the time a Newton iteration spent in the models
varied by about 40 % between runs.

## Runs of this landing

| run | netlist | points | ms a point | core-seconds |
|---|---|---|---|---|
| signoff: core_gain, tt, ss_hot, ff_cold | extracted gilbert_core, "rc", mirrored routes | 3 x 51 008 | 0.243 | 37 |
| signoff: core_balance, tt, ss_hot, ff_cold | same, two copies of the core a deck | 3 x 51 008 | about 0.49, an estimate: twice the one-core figure | about 75 |
| signoff: faults, fixed_track_order (a copy: layout, lvs and pex, balance check; and the clean copy) | no simulation | | | 6 s wall |
| studies/balance/run.py (by hand, not in CI) | signoff's extracted core_balance deck at tt (one-core form), six variants | 6 x 51 008 | | 12 s wall on 6 workers |
| make build: the device tables | one device a run | see "Tables" | | 36.6 s wall on 8 workers |
| studies/switching/run.py (by hand, not in CI) | gilbert_core schematic, core_gain deck | 90 x 51 008 | | about 20 min wall on 7 workers |
| studies/wiring/run.py (by hand, not in CI) | schematic and signoff's rc netlist, four variants | 12 x 51 008 | | about 2 min wall on 4 workers |
| pytest: tests/test_switching.py, one quad pair | two pairs of npn13G2 units, ideal sources | about 204 000 (1.02 us at 5 ps) | | about 14 (one core) |
| pytest: tests/test_predict.py, self-mixing at -30 and -10 dBc | gilbert_core schematic, two cores a deck | 2 x about 3 100 (61 ns at 20 ps) | | about 4 (2 runs in parallel) |
| pytest: tests/test_tables.py, second simulations | one transistor a deck | 5 .op runs | | under 1 |
| pytest: studies/review4/run.sh (4 decks) | gilbert_core schematic | case 2 transient 51 008, .op/.ac, two 1 ns runs of 12 us | | about 50 (wall) |
| pytest: studies/wire_r/run.py | gilbert_core schematic, plain and with wire R | 2 x 51 008 | | about 24 (wall, 2 runs in parallel) |
| make build: `size mixer --check` | none (table lookups, 252 stack points a pass) | | | about 12 (one core) |
| make build: `size bias --check` | none (table lookups at 7 corners and crossings) | | | about 9 (one core) |
| pytest: tests/test_bias_bench.py, bias_gen schematic | .op and .ac at tt, ss_hot, ff_cold, ss_cold; one .ac of the tail filter | 5 runs | | about 8 (3 runs in parallel) |
| signoff: bias, tt, ss_hot, ff_cold | extracted bias_gen, "rc", 2 360 wire resistors, Sparse (the deck overrides KLU, whose .op failed at ff_hot) | 2 .op, one .ac point, a 26-point temperature sweep, a corner | | 29 a corner (8 with KLU), one run alone |
| signoff: faults open_filter_cap and open_tail_filter_cap (the bias bench on the patched copy, three corners each, with its layout, lvs and pex) | patched bias_gen | 6 bias runs | | about 175 |
| studies/bias_crossings/run.py (by hand, not in CI) | signoff's extracted bias deck at the four crossings | 4 bias runs | | about 15 each |
| studies/joined_cost/run.py (by hand, not in CI) | joined extracted bias_gen and core | .op, .ac, 2 008 transient points | | 33 |
| make explain: bias_gen's legs | bias_gen schematic, the bias bench | 3 runs | | under 3 |
| make explain and pytest: tests/test_explain.py, tests/test_stack.py | gilbert_core schematic, .op | 3 + 2 .op runs | | under 2 |
| pytest: tests/test_size_mixer.py | none (three sizer runs) | | | about 45 |
| signoff: startup, tt, ss_hot, ff_cold | extracted bias_gen and gilbert_core in one deck, KLU, 15 us at 1 ns | 3 x about 15 020 | about 11.5 (170 to 180 s a run in the signoff run of 2026-12-22) | about 525 |
| signoff: fault no_startup (the startup bench on the patched copy, three corners, with its layout, lvs and pex) | patched bias_gen and the core | 3 x about 15 020 | | about 525 |
| pytest: tests/test_startup.py, schematic at tt | bias_gen and gilbert_core schematics | about 15 020 | | about 40 |
| signoff: dac_cell, tt, ss_hot, ff_cold and 30 samples at tt | extracted bias_gen and dac, Sparse (KLU failed the .op), one .ac point and a 125-point DC sweep a run | 33 runs | | about 1 720 (28 to 54 s a run, ff_cold 416 s, 8 runs at once) |
| signoff: fault open_dac_msb (the dac_cell bench on the patched copy, three corners, with its layout, lvs and pex) | patched dac and bias_gen | 3 runs | | about 530 (ff_cold 362 s) |
| pytest: tests/test_dac_bench.py, schematic at tt | bias_gen and dac schematics, the bench and a two-point DC run | 2 runs | | about 8 |
| pytest: tests/test_size_dac.py | four sizer runs and one .ac of the dac schematic | | | about 27 |
| studies/startup_ramps/run.sh (by hand, not in CI) | extracted, 100 ns and 10 us ramps at tt and ss_hot | 2 x 14 100, 2 x 30 100, 2 x 24 000 | | about 12 min wall on 6 workers |

ngspice in one signoff run: about 3 650 core-seconds with the dac_cell bench and its fault
(about 1 400 before them), of the 80 core-minutes the plan allows. The signoff run of
2026-12-22 on the dac cell took spec 488 s and faults 514 s of wall time; the ff_cold run of
dac_cell alone is 416 s of the spec group.

## CI

| landing | cores | CI duration | pytest | signoff run |
|---|---|---|---|---|
| gilbert_core (clean clone, `bash .ci/run`, 2026-12-21, before the wire-R study) | 8 | 141 s | 111 passed in 74 s | SIGNOFF OPEN, spec 22 s, drc 10 s |
| gilbert_core (clean clone, `bash .ci/run`, 2026-12-21, with the wire-R study) | 8 | 148 s | 115 passed in 85 s | SIGNOFF OPEN |
| tables and hand analysis, "rc" (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 175 s | 215 passed, 3 xfailed (listed misses) in 89 s | SIGNOFF OPEN, spec 26 s, drc 8 s |
| size mixer and explain (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 229 s | 290 passed, 3 xfailed (listed misses) in 127 s | SIGNOFF OPEN, spec 22 s, drc 6 s |
| mirrored routes and the balance check (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 180 s | 313 passed, 3 xfailed (listed misses) in 99 s | SIGNOFF OPEN, spec 20 s, drc 5 s, faults 6 s |
| the same with the two-core core_balance deck (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 194 s | 313 passed, 3 xfailed (listed misses) in 99 s | SIGNOFF OPEN, spec 35 s, drc 6 s, faults 7 s |
| sizer accuracy: quad pair, extracted wiring, crossings, written bench bias (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 426 s | 370 passed, 3 xfailed (listed misses) in 219 s | SIGNOFF OPEN, spec 77 s, drc 11 s, faults 17 s |
| bias_gen sized and its schematic benched (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 387 s | 394 passed, 5 xfailed (listed misses) in 200 s | SIGNOFF OPEN |
| bias_gen laid out, its bias bench in signoff (clean clone, `bash .ci/run`, 2026-12-22) | 8 | 469 s | 401 passed, 5 xfailed (listed misses) in 197 s | SIGNOFF OPEN, spec 87 s, pex 35 s, drc 17 s, faults 68 s |
| bias_gen redrawn for supply rejection, binding leg rows, two cap faults (clean clone, `bash .ci/run`, 2026-12-22) | 8 | 765 s | 424 passed, 4 xfailed (listed misses) in 320 s | SIGNOFF OPEN, spec 148 s, pex 42 s, drc 19 s, faults 136 s |
| bias_gen start-up, the startup bench and no_startup (clean clone of a9fc2d7, `bash .ci/run`, 2026-12-22) | 8 | 1 212 s | 457 passed, 5 xfailed (listed misses) in 288 s | SIGNOFF OPEN, spec 250 s, pex 48 s, drc 18 s, faults 537 s |
| dac cell, the dac_cell bench and open_dac_msb (clean clone of ccdb257, `bash .ci/run`, 2026-12-22) | 8 | 1 563 s | 509 passed, 4 xfailed (listed misses) in 351 s | SIGNOFF OPEN, spec 560 s, pex 49 s, drc 17 s, faults 496 s |

The plan's bound: 30 min on 8 cores, 60 min on 2 cores.
