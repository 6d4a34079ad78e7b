# Budget

Cost of each run of a landing, counted as time points x ms a point (design review R1, R10).
Machine of these runs: 8 cores (`nproc`), ngspice 45 with one thread a run (`set num_threads=1`).

## ms a point

A 10 k-point transient (200 ns at the 20 ps maximum step: 10 008 points) of the extracted
gilbert_core at tt, on the deck and netlist that signoff wrote for core_gain (parasitics = "c"):

    make budget        # python -m lean_bias.budget build/signoff/rx_mixer/spec/core_gain/tt --stop 200n

| run | points | seconds (wall, whole ngspice run) | ms a point |
|---|---|---|---|
| clean-clone CI run of 2026-12-21 (first), `make budget` | 10 008 | 4.61 | 0.461 |
| clean-clone CI run of 2026-12-21 (with the wire-R study), `make budget` | 10 008 | 3.55 | 0.355 |
| same command, three runs in the work tree, with another ngspice run on the machine | 10 008 | 4.49, 4.36, 3.80 | 0.449, 0.436, 0.380 |

The plan's figure for an extracted netlist is 0.77 to 2.57 ms a point (design review R1); this
core, with capacitance only and no MOS, is below it.

## Runs of this landing

| run | netlist | points | ms a point | core-seconds |
|---|---|---|---|---|
| signoff: core_gain, tt, ss_hot, ff_cold | extracted gilbert_core | 3 x 51 008 | 0.461 | 71 |
| pytest: studies/review4/run.sh (4 decks) | gilbert_core schematic | case 2 transient 51 008, .op/.ac, two 1 ns runs of 12 us | | about 50 (wall) |
| pytest: studies/wire_r/run.py | gilbert_core schematic, plain and with wire R | 2 x 51 008 | | about 24 (wall, 2 runs in parallel) |

ngspice in one signoff run: 71 core-seconds of the 80 core-minutes the plan allows.

## CI

| landing | cores | CI duration | pytest | signoff run |
|---|---|---|---|---|
| gilbert_core (clean clone, `bash .ci/run`, 2026-12-21, before the wire-R study) | 8 | 141 s | 111 passed in 74 s | SIGNOFF OPEN, spec 22 s, drc 10 s |
| gilbert_core (clean clone, `bash .ci/run`, 2026-12-21, with the wire-R study) | 8 | 148 s | 115 passed in 85 s | SIGNOFF OPEN |

The plan's bound: 30 min on 8 cores, 60 min on 2 cores.
