# Review table

One row for each finding R1..R10 of the design review of the plan (the design review document),
with the test or run that covers it and its state. "Covered" means the named test or run exists
and passes on main; "not yet" names the part of the plan's order of work it waits for.

| finding | what must hold | test or run | state |
|---|---|---|---|
| R1 transient budget | ms a point measured on the extracted netlist; points x ms for every run; CI prints its duration | `make budget` (python -m lean_bias.budget) on signoff's core_gain run at tt; docs/budget.md; .ci/run prints its duration | covered for gilbert_core; the 80 core-minute sum waits for the rx_mixer benches (order of work 5 to 10) |
| R2 LVS never compares resistor sizes | the kit's KLayout LVS on every cell, failing on any property error | `make lvs-kit`; tests/test_kit_lvs.py applies tests/faults/short_rl_layout.patch (RL1 at half length) and rl_10nm_short_layout.patch (RL1 10 nm short) to copies: both fail | covered |
| R3 output stack | the stack inequality in the sizer at every listed point; V_CE printed by op and stress benches | none yet | not yet: `size mixer` (order of work 3), op bench (5), stress bench (7) |
| R4 two hand equations | eta = 1.000 and 0.989; gm from the npn13G2 table, 0.74 Ic/VT at Nx 1, 1 mA | none yet | not yet: tables and hand analysis (order of work 2) |
| R5 benches read only what extraction keeps | pin quantities, top-labelled nets, npn13G2 probes; SI from the pins | benches/core_gain.sp reads only OUTP and OUTN (ports) | partly: the pin formula for SI against device currents waits for the dac bench (order of work 6) |
| R6 noise figure | tone run for G, trnoise run for S_out, K >= 100 (figure) and >= 205 (static test) | none yet | not yet: noise (order of work 9) |
| R7 DAC fault | the 8 MSB units share one drain line; the fault cuts it; range 6.0 % | none yet | not yet: dac cell (order of work 6) |
| R8 start-up V_CE | a supply ramp 0 to 3.6 V at every corner and code in the stress bench | studies/review4 (tests/test_review4.py): the planned order gives the quad 3.14 V, all legs filtered 2.86 V (R8 states 1.83 V) | not yet: stress bench (order of work 7); the rule stands in signoff/pending |
| R9 filter-cap fault target | open_filter_cap on spec:psrr, open_tail_filter_cap on spec:psrr_mc; poles <= 80 kHz at tt | none yet | not yet: bias_gen and psrr bench (order of work 4, 5) |
| R10 issue size | one cell or one bench with its fault an issue; CI duration kept for each landing | docs/budget.md, "CI" | covered for this landing |
