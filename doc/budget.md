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

The plan's figure for an extracted netlist is 0.77 to 2.57 ms a point (design review R1); this
core, with no MOS and its 166 wire resistors, is below it.

## Tables

`make build` runs `lean-bias tables` once a device, each at tt, ss, ff and the spec's four
crossings, on 8 workers; one ngspice process a run, one thread each. Clean-clone CI run of
2026-12-21 (tables and hand analysis, before the crossings), as `lean-bias tables` printed them:

| device | runs | points | wall |
|---|---|---|---|
| sg13_hv_nmos | 24 (8 lengths x 3 corners) | 524 304 (DC sweep points) | 3.5 s |
| sg13_hv_pmos | 24 | 524 304 | 3.0 s |
| npn13G2 | 9 (Nx 1, 2, 4 x 3 corners) | 19 692 (9 846 .op and as many .ac) | 7.7 s |
| rppd | 3 | 3 (.op of 25 resistors each) | 0.1 s |

Each npn13G2 op starts cold, so a point there costs about 3 ms of one core against about 0.05 ms
for a step of a MOS DC sweep.

The crossings add 32 runs for each MOS device, 12 for npn13G2 and 4 for rppd. On 2 workers (run
of 2026-12-21) the crossings of sg13_hv_nmos, sg13_hv_pmos and rppd took 28.1 s, and npn13G2 at
its three corners and four crossings 58.7 s. The whole build has not been timed on 8 workers
since.

## Runs of this landing

| run | netlist | points | ms a point | core-seconds |
|---|---|---|---|---|
| signoff: core_gain, tt, ss_hot, ff_cold | extracted gilbert_core, "rc", mirrored routes | 3 x 51 008 | 0.243 | 37 |
| signoff: core_balance, tt, ss_hot, ff_cold | same, two copies of the core a deck | 3 x 51 008 | about 0.49, an estimate: twice the one-core figure | about 75 |
| signoff: faults, fixed_track_order (a copy: layout, lvs and pex, balance check; and the clean copy) | no simulation | | | 6 s wall |
| studies/balance/run.py (by hand, not in CI) | signoff's extracted core_balance deck at tt (one-core form), six variants | 6 x 51 008 | | 12 s wall on 6 workers |
| make build: the device tables | one device a run | see "Tables" | | 14.3 s wall on 8 workers, before the crossings |
| pytest: tests/test_predict.py, self-mixing at -30 and -10 dBc | gilbert_core schematic, two cores a deck | 2 x about 3 100 (61 ns at 20 ps) | | about 4 (2 runs in parallel) |
| pytest: tests/test_tables.py, second simulations | one transistor a deck | 5 .op runs | | under 1 |
| pytest: studies/review4/run.sh (4 decks) | gilbert_core schematic | case 2 transient 51 008, .op/.ac, two 1 ns runs of 12 us | | about 50 (wall) |
| pytest: studies/wire_r/run.py | gilbert_core schematic, plain and with wire R | 2 x 51 008 | | about 24 (wall, 2 runs in parallel) |
| make build: `size mixer --check` | none (table lookups, 252 stack points a pass) | | | about 12 (one core) |
| make explain and pytest: tests/test_explain.py, tests/test_stack.py | gilbert_core schematic, .op | 3 + 2 .op runs | | under 2 |
| pytest: tests/test_size_mixer.py | none (three sizer runs) | | | about 45 |

ngspice in one signoff run: about 112 core-seconds of the 80 core-minutes the plan allows.

## CI

| landing | cores | CI duration | pytest | signoff run |
|---|---|---|---|---|
| gilbert_core (clean clone, `bash .ci/run`, 2026-12-21, before the wire-R study) | 8 | 141 s | 111 passed in 74 s | SIGNOFF OPEN, spec 22 s, drc 10 s |
| gilbert_core (clean clone, `bash .ci/run`, 2026-12-21, with the wire-R study) | 8 | 148 s | 115 passed in 85 s | SIGNOFF OPEN |
| tables and hand analysis, "rc" (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 175 s | 215 passed, 3 xfailed (listed misses) in 89 s | SIGNOFF OPEN, spec 26 s, drc 8 s |
| size mixer and explain (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 229 s | 290 passed, 3 xfailed (listed misses) in 127 s | SIGNOFF OPEN, spec 22 s, drc 6 s |
| mirrored routes and the balance check (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 180 s | 313 passed, 3 xfailed (listed misses) in 99 s | SIGNOFF OPEN, spec 20 s, drc 5 s, faults 6 s |
| the same with the two-core core_balance deck (clean clone, `bash .ci/run`, 2026-12-21) | 8 | 194 s | 313 passed, 3 xfailed (listed misses) in 99 s | SIGNOFF OPEN, spec 35 s, drc 6 s, faults 7 s |

The plan's bound: 30 min on 8 cores, 60 min on 2 cores.
