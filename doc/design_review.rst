Design review of lean-bias
==========================

The findings R1..R39 of the design reviews of the plan (the architecture document) and of the
first landing, with the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. R11..R16 came from the second review of the plan (issue 4) and the
points found in its runs; R17..R25 from the review of the first landing and of the changed
plan, R26..R31 from its third turn (bias distribution, DAC, CMFB, order of work), and
R32..R39 from the extracted bias_gen (rails, cascodes, the sizer's figure, the cap faults, the
CMFB's poles, cost).
Severity: high where the block would miss a binding row or be damaged unseen, medium where a
figure or a check would be wrong, low for bookkeeping.

"Covered" means that the named test or run exists on main and passes, or is a listed miss
with its figure. "Waits" names the part of the order of work, or the issue, that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 22 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1 transient budget
     - 26.4 M time points a landing at 0.77 to 2.57 ms a point: 42 to 141 min on 8 cores;
       one noise run over signoff's 30-minute limit
     - high
     - PSRR from the LO-averaged small-signal transfer; 20 ps step; runs start from the op;
       ``.save`` only printed nets; 80 core-minutes a signoff run
     - ``make budget`` (ms a point on signoff's extracted core_gain deck); the budget document;
       CI prints its duration
     - covered for gilbert_core; the rx_mixer sum waits for order of work 5 to 10
   * - R2 resistor sizes unchecked
     - signoff's lvs does not compare rppd bodies: an RL at half length passes DRC and LVS and
       costs 2.5 dB
     - high
     - the kit's KLayout LVS on every cell in CI, failing on any property error
     - ``make lvs-kit``; ``tests/test_kit_lvs.py`` (RL1 at half length and 10 nm short, each
       a layout patch on a copy, must fail)
     - covered
   * - R3 output stack
     - ss_hot, code +15, LO peak, RL 1.1 kohm, PTAT CMFB drop: quad V_CE 0.12 V
     - high
     - RL 900 ohm, RE 208 ohm, VB_RF 1.7 V, temperature-flat reference drop; the stack as a
       sizer inequality over every listed point
     - ``lean-bias size mixer`` refuses a sizing that misses any of 108 points; worst margin
       +0.053 V (quad, ss_hot, code -15, LO peak, reference +2 sigma); ``tests/test_stack.py``
       (the R3 point by hand and against a schematic .op within 1.3 mV, a case just past each
       floor and the ceiling, the R3 case itself refused)
     - covered by the sizer; op and stress benches wait (order of work 5, 7)
   * - R4 two hand equations
     - eta written with pi/4 gives 0.494 at 0.316 V (6 dB); gm taken as Ic/VT at Nx 1, 1 mA
     - high
     - eta = (pi/2) <tanh(A sin th / 2VT) sin th>; gm and dVBE/dIc from the npn13G2 table
     - ``tests/test_analysis.py`` (eta 1.000 and 0.989); ``tests/test_tables.py`` (gm against
       Ic/VT at Nx 4, 0.1 mA and Nx 1, 1 mA)
     - covered, with two listed misses: the table's isothermal gm at Nx 4, 0.1 mA is
       0.94 Ic/VT (DC 0.96), and at Nx 1, 1 mA 0.41 Ic/VT, not the plan's 0.74
   * - R5 extracted currents
     - MOS and rppd are renumbered after extraction; a bench that reads leg currents voids
       every run and crashes under a layout fault
     - high
     - benches print pin quantities, top-labelled nets and npn13G2 probes; SI from the pins
     - core_gain reads OUTP and OUTN only; the pin formula for SI against a schematic
       transient at -30 dBc coupled LO (``tests/test_predict.py``)
     - partly: the pin formula against device currents at one DAC code waits for the dac
       bench (order of work 6)
   * - R6 noise figure
     - the IF tone read as noise (NF about 65 dB); 15 bins give sigma 1.1 dB; trnoise does not
       repeat
     - high
     - G from a tone run, S_out from a trnoise run without tone; ratio estimator, K >= 100
       (figure) and >= 205 (static test)
     - the hand NF conversion is tested (4.24 nV/rtHz into 50 ohm: 13.6 dB at 300 K)
     - waits: noise bench (order of work 9)
   * - R7 DAC fault
     - cutting one MSB unit leaves SI(+15) at 10.1 %: the range row passes
     - medium
     - the 8 MSB units share one drain line; the fault cuts it (expected range 6.0 %)
     - `signoff sim` and signoff run on the patched dac cell: full scale -52.97, -52.86 and
       -53.06 % against the prediction (tt, ss_hot, ff_cold), 7/15 of it by hand -53.3 %
     - partly: open_dac_msb is a [[fault]] on the dac cell's dac_cell_full_scale row; the
       entry on spec:dac_range waits for rx_mixer
   * - R8 start-up V_CE
     - all three legs behind 2 us filters in a 1 us ramp to 3.6 V: quad V_CE 2.86 V (the
       review estimated 1.83 V)
     - high
     - the stress bench adds the supply ramp at every corner and code; bias_gen bypasses its
       filters until EN falls
     - ``studies/review4`` (``r8_all_filtered.sp``), pinned by ``tests/test_review4.py``; the
       startup bench (signoff row startup_vce) on the extracted bias_gen and gilbert_core:
       quad 1.443, 1.418, 1.530 V (tt, ss_hot, ff_cold; signoff run, 2026-12-22)
     - partly: bias_gen with the core in the startup bench; the stress bench on rx_mixer waits
       (order of work 7)
   * - R9 filter-cap fault
     - at code 0 without mismatch the tail, cmfb, vb_lo and vb_rf ripple is common mode: an
       open tail filter cap leaves spec:psrr unchanged
     - medium
     - open_filter_cap cuts the dac-leg cap (spec:psrr); open_tail_filter_cap the tail-leg cap
       (spec:psrr_mc); poles <= 80 kHz at tt
     - the RC filter equation against an ngspice .ac (50 kohm, 40 pF: 22.0 dB at 1 MHz)
     - waits: bias_gen and psrr bench (order of work 4, 5)
   * - R10 issue size
     - one issue held a layout, a check, two benches and two faults: 140 of 180 minutes of
       flow runs
     - medium
     - one cell or one bench with its fault an issue; ``signoff sim`` and ``--only`` while
       working
     - CI's duration in the budget document for each landing
     - covered
   * - R11 start-up order
     - VB_LO first behind a 2 us filter, tail off: quad V_CE 3.14 V at 1 us
     - high
     - VB_LO, VB_RF and the tail rise together: a switch across each filter resistor while EN
       is high, the reference kicked by QS and MS1 and PG boosted by MSB
     - ``studies/review4`` case 1: 1.12 V (quad) and 0.70 V (input pair) on one unfiltered
       ramp; the startup bench, extracted, 1 us ramp: largest quad V_CE 1.443 V at 6.84 us
       (tt), 1.418 V at 0.45 us (ss_hot), 1.530 V at 5.90 us (ff_cold, where the end state
       is 1.516 V without the CMFB's tail share); signoff run, 2026-12-22
     - partly: tt and ss_hot hold 1.5 V; ff_cold open as rx_mixer:spec:startup_vce until the
       cmfb cell joins the bench
   * - R12 PSRR at two LO phases
     - 3 mV quad offsets and 2.2 mA/V tail ripple: 92.5 dB at the two LO peaks, 37.9 dB at
       32 phases, 38.5 dB in a running-LO transient (limit 40 dB)
     - high
     - N >= 32 equally spaced phases; the transient check also on one mismatch sample
     - ``studies/review4`` case 2
     - waits: psrr bench (order of work 5)
   * - R13 ramp runs too short
     - a 2 us leg is at 39 % at 1 us and within 1 % only at 9.2 us; 50 k points at 20 ps end
       at 1 us
     - medium
     - ramp runs go on until every leg is within 1 % and five time constants after the ramp,
       1 ns step with the LO off
     - ``studies/review4`` case 3; the startup bench runs 15 us at 1 ns (the ramp and five
       time constants at the slowest corner) and prints each leg's time to 1 %: the slowest,
       VB_LO, at 3.94, 4.98, 3.12 us (tt, ss_hot, ff_cold, extracted; signoff run,
       2026-12-22)
     - partly: the startup bench; the stress bench waits (order of work 7)
   * - R14 filter in the base line
     - 50 kohm carrying base current holds VB_LO at 2.275 V and VB_RF at 1.570 V
     - medium
     - the filter sits on a mirror gate; a follower drives the bases
     - ``studies/review4`` (``r8_all_filtered.sp``)
     - waits: bias_gen (order of work 4), op bench
   * - R15 quad V_CE floor
     - the plan's 0.4 V had no source; the model card has no lower V_CE bound
     - medium
     - floor = the larger of 0.4 V and the isothermal knee from the npn13G2 table
     - ``lean-bias tables``; the knee at Nx 1 and 2, 0.5 and 1.0 mA, three corners (the
       analysis note)
     - covered; the sizer's stack takes the larger of 0.4 V and the knee at each point
   * - R16 point count
     - 20 ns + 1 us at 20 ps is 51 008 points, not 75 k
     - low
     - the plan's bench table says 51 k
     - the budget document counts each run's points from its deck
     - covered
   * - R17 P/N routes
     - fixed track order: QEP 44.4 fF against QEN 38.9 fF, RFP 10.7 against 7.8 fF,
       -1.33 fF of LO into QE; 70 uV LO-only offset
     - high
     - mirrored track orders or shields; each pair within 3 %, LO coupling into OUT and QE
       at most 0.2 fF
     - ``make balance`` on the rc-extracted core: every pair within 1.01 %, LO into OUT
       +0.027 fF and into QE -0.058 fF; the [[fault]] fixed_track_order (ch1 back to the fixed
       order) is caught; core_balance bench: LO-only offset -128 to +48 uV at tt, common-mode
       RF into the IF -67.0 to -62.2 dB (set by 0.20 fF of IE capacitance to VSS)
     - covered for gilbert_core
   * - R18 cap return
     - each 1 pF returns through 10.2 ohm of the 1 um Metal1 guard ring
     - medium
     - a VSS strap of their own on an upper metal
     - the balance check's path resistance: 0.41 ohm from each bottom plate to the VSS pin,
       limit 2 ohm (was 10.2 ohm)
     - covered
   * - R19 output common mode
     - outputs at VB_LO: quad V_BC +0.245 V at ss_hot, LO peak
     - high
     - the stack counts the DAC and CMFB common-mode currents; benches print the largest V_BC
     - ``lean-bias size mixer`` prints the largest V_BC beside the smallest V_CE: +0.361 V at
       ss_hot, code -15, LO peak, reference +2 sigma, with V_CE 0.453 V
     - covered by the sizer; op and stress benches wait (order of work 5, 7)
   * - R20 knee from a DC table
     - self-heating (selft = 1) inflates gm: at Nx 1, 0.568 mA the DC knee is 0.60 V (tt)
       and 0.85 V (ff_cold) against about 0.2 and 0.15 V isothermal
     - high
     - the knee and every RF figure use the isothermal gm, the DC gm kept beside it
     - ``tests/test_tables.py``: knee at Nx 1, 0.568 mA, ff_cold (0.134 V isothermal,
       0.819 V DC); both gms against two-point .op runs
     - covered
   * - R21 bypassed filter too slow
     - 40 pF from 20 uA needs 1.5 us to reach one VBE: quad V_CE peaks at 1.83 to 1.97 V
     - high
     - each filtered node charges within 0.45 us, or VB_LO tracks VDD minus the load drop;
       built as switches across the filter resistors until EN falls (5.7 to 7.2 us)
     - the startup bench, extracted (signoff run, 2026-12-22): the tail at 3.72, 3.52,
       3.52 mA as VDD passes 3.2 V (tt, ss_hot, ff_cold); 10 to 90 % charge of NTF 0.11,
       GLF 0.33, GRF 0.19, CMREF 0.16, PGF 0.06 us at tt, DACG 0.89 us
     - partly: every line but DACG within 0.45 us; DACG takes 0.51 to 1.28 us, which holds the
       DAC's current back and no V_CE
   * - R22 base driver
     - an npn13G2 emitter follower leaves 0.08 to 0.21 V at 3.3 V; an sg13_hv_nmos follower
       can't reach 2.4 V
     - medium
     - sg13_hv_pmos source followers with a replica of their VSG
     - the stack's follower terms (source headroom and gate room, from the sg13_hv_pmos
       table): least margin +0.613 V (VB_RF gate, ff_cold)
     - the sizer covers the headroom; the followers wait for bias_gen (order of work 4)
   * - R23 gain margin
     - ss_hot: 6.76 dB after rc extraction, less 0.3 dB (CMFB sense pair), 0.28 dB (wires)
       and 0.1 dB (tail): about 6.1 dB
     - high
     - the sizer counts these loads and targets at least 7.0 dB at every corner, from Gm
     - ``lean-bias size mixer``: RE 184.1 ohm gives a block gain of 7.50, 7.17, 7.84 dB (tt,
       ss_hot, ff_cold) with the loads counted and the quad pair's series resistance in eta;
       ``make predict`` and ``make explain`` hold the bare core's prediction with the
       extracted wiring within 0.2 dB of core_gain (-0.02, +0.03, -0.06 dB)
     - waits: the extracted rx_mixer (order of work 7); the bare core's prediction now tracks
       its extraction, so the block's 7.17 dB at ss_hot is the figure to check
   * - R24 operating points
     - one .op and .ac took 0.25 to 0.28 s; psrr_mc, psrr and dac need about 4 200
     - medium
     - ms per .op and .ac measured on the extracted netlist and counted; each ramp run sized
       from its corner
     - none yet
     - waits: psrr and dac benches (order of work 5, 6)
   * - R25 SI pin formula
     - a self-mixing or mismatch offset leaves V_CM in place, and the DAC form then reads
       SI / (1 + SI), the miss at -10 dBc
     - medium
     - SI = DeltaV_d / (2 (V_VDD - V_CM) + RL abs(I_DAC)), I_DAC from the code and zero for
       self-mixing (the architecture document, section 3)
     - the -10 and -30 dBc cases against the schematic's device currents, both forms printed;
       an injected and a redistributed hand case in the estimator's tests
     - done: lean_bias/analysis/mixer.py has both forms with k; the gilbert_core schematic at
       tt reads 14.05 % (redistributed form), 12.32 % (DAC form) and 14.01 % from the loads'
       currents at -10 dBc, 1.407, 1.387 and 1.403 % at -30 dBc, the hand equation 14.08 and
       1.408 % (tests/test_predict.py, tests/test_imbalance.py); the miss row is gone
   * - R26 DAC gate line plate
     - ff_cold, code +15, gate line on the Metal5 bottom plate of a 40 pF cap: about 211 fF to
       the substrate, PSRR 38.9 dB (40.1 dB at tt); on the top plate 57.7 dB
     - high
     - VDD on the bottom plate and the gate line on the top plate; the gate line's capacitance
       to VSS a budget term, below 45 fF for the dac leg
     - the bias bench's dac-leg supply row on extracted bias_gen, with the gate line's
       capacitance to VSS read from the rc netlist
     - covered: the gate line is on the top plates, VDD on the Metal5 bottom plates and a Metal5
       sheet on VDD under the whole cap column; the redrawn extraction gives DACG 26.1 fF to VSS
       (``studies/bias_rails/run.py`` on signoff's rc netlist, 2026-12-22) and the dac row
       1.97 / 1.49 / 2.69 uA/V (tt / ss_hot / ff_cold) against 3.523 into the bench's
       15-unit replica, where the 2.0 uA/V target is missed at ff_cold; with the dac cell it
       is missed at every corner (miss:bias:dac_leg_55db)
   * - R27 filter-cap faults
     - with the dac cap open spec:psrr stays at 42.4 to 54.0 dB; spec:psrr_mc would need about
       1.8 mA/V of tail ripple at 3 mV of quad offset, against about 1 %/V from an unfiltered mirror
     - medium
     - the bias bench prints each leg's supply transfer at 1 MHz on bias_gen, project rows hold
       it to the sizer's budget, and the two faults fail those rows
     - open_filter_cap and open_tail_filter_cap on the leg rows
     - covered: both faults are [[fault]] entries on the binding leg rows; with the cut the
       bench reads dac 12.2 / 10.6 / 14.3 uA/V against 3.523 and tail 13.4 / 12.3 / 14.9 uA/V
       against 8.1 (signoff sim on the patched copies); spec:psrr and spec:psrr_mc are listed
       misses with the figures of this row
   * - R28 CMFB pair
     - T = G x 449 ohm: 40 dB needs G >= 0.223 S, 15 to 19 mA at the tables' highest gm/ID; at
       1.16 mA T is at most 7.9 (18 dB)
     - high
     - an error amplifier with a high-impedance output drives a tail sink, its output the
       dominant pole at or below about 0.46 MHz
     - the cmfb bench's loop gain and phase margin at every corner and code (loop-break .ac)
     - waits: cmfb cell
   * - R29 small filter cap
     - keeping the pole keeps RC: tau 1.99 us at tt reaches 20 % in 0.45 us, the tail is at
       0.51 mA as VDD passes 3.2 V, and the quad sees 1.83 to 1.97 V
     - high
     - the pole is kept; about 75 uA of start-up current into each filtered node, or a switch
       across the filter resistor until the leg settles
     - the startup bench of bias_gen with gilbert_core at three corners (row startup_vce):
       quad 1.443, 1.418, 1.530 V; ``size bias`` predicts each line's charge at 75 uA, and 14
       of 18 charge times and the three tail figures miss their 20 % (sizer:startup_* rows)
     - partly: the switches keep the pole; ff_cold and the predictions stay open
   * - R30 fault reruns
     - the reruns of open_tail_filter_cap, open_filter_cap and open_dac_msb add 3 261 operating
       points to about 4 200 (+78 %): 49 to 71 of the 80 core-minutes at bare-core costs
     - medium
     - fault reruns counted in the budget; the filter-cap faults rerun only bias-bench runs
       (R27); .op and .ac timed on the extracted rx_mixer
     - the budget document's row for each fault's rerun; CI's printed duration
     - partly: the two filter-cap faults rerun the bias bench alone (three corners each,
       counted in the budget document); open_dac_msb reruns the dac cell's bench (three
       corners, counted there)
   * - R31 RL with the sense pair
     - tt, code +15: the 2 x 25 kohm sense pair gives DeltaV_d = 0.965 RL I_DAC, and the DAC
       form reads 11.66 % against 12.00 % from the device currents, alike at every corner
     - medium
     - DeltaV_d scaled by k = 1 + RL / R_sense in both forms (the architecture document,
       section 3)
     - the dac bench's schematic check against the device currents at codes +15 and -15,
       within 1 %
     - partly: the estimator takes k and its injected hand case holds 12.00 % with k and
       11.63 % without (tests/test_imbalance.py); the check against the device currents
       waits for the dac bench on rx_mixer, where the sense pair is
   * - R32 bias nets beside the other rail
     - first extracted bias_gen (rc, tt): PG 58.8 fF to VSS and 111 fF to VSS-referenced nets,
       PG at 12.6 kohm at 1 MHz; every leg 2 to 4 times over its budget (tail 21.5, dac
       6.23 uA/V, cmfb 19.6, VB_LO 24.1, VB_RF 20.1 mV/V)
     - high
     - each bias net leaves its device towards its own rail: VDD-referenced nets on lanes over
       an NWell tied to VDD between VDD rails, all others on lanes between VSS rails on the
       other side of the devices, so no lane of one kind runs beside one of the other
     - the bias bench on the redrawn extracted cell at three corners (leg rows binding);
       ``studies/bias_rails/run.py`` for each net's capacitance to each rail
     - covered: PG 28.8 fF to VSS and 2.3 fF to VSS-referenced nets; tail 4.44 / 3.70 / 5.42,
       dac 1.97 / 1.49 / 2.69 uA/V, cmfb 4.40 / 3.73 / 5.35, VB_LO 6.84 / 6.24 / 7.60, VB_RF
       5.67 / 5.20 / 6.28 mV/V (tt / ss_hot / ff_cold, signoff sim, 2026-12-22); the hand
       transfer against the extracted cell waits for the issue after this one. With the
       start-up: PG 37.9 fF to VSS, tail 5.17 / 4.37 / 6.22, dac 2.17 / 1.65 / 2.94 uA/V,
       VB_LO 8.80 / 8.09 / 9.66 mV/V (signoff run, 2026-12-22), every row still met
   * - R33 PG's coupling to the copies' drains
     - 92.6 fF of PG's coupling goes to the drains of the ten copies it gates; left in place it
       puts cmfb at 10.59 mV/V against 9.133
     - high
     - a PMOS cascode on every copy of PG (MP1 and MP2 too), its gate PC one diode VSG under
       VDD from an rppd-fed PMOS diode, so each copy's drain follows VDD; the followers' source
       feeds on a filtered copy of PG (PGF, its cap to VDD); the VDD-referenced rppd chains
       (RDROP, RFCMFB, RFDAC, RFPG, RPC) on an NWell tied to VDD, bulk on VDD
     - the schematic bias bench (``tests/test_bias_bench.py``) and the extracted one
     - covered: schematic tail 9.47 to 2.88 uA/V and dac 2.13 to 0.98 uA/V at tt; PG's
       coupling to VSS-referenced nets 111 to 2.3 fF extracted; the kit's LVS matches the
       rppd bulk on the NWell
   * - R34 no figure for the sizer to refuse on
     - the schematic's bench carries pre_layout=1 overlap and read over three fixed limits;
       the hand transfer tracked neither
     - medium
     - the sizer's prediction is held under each fixed row limit
       (``tests/test_size_bias.py``); the refusal against the extracted devices and wiring
       budgets is the next issue's
     - ``tests/test_size_bias.py``, ``tests/test_bias_bench.py`` (tail and dac within 3 dB
       of the schematic .ac)
     - partly: the schematic now reads under every limit (tail 2.88, dac 0.98 uA/V at tt)
   * - R35 one of seven dac caps
     - one cap of seven cut moves the dac leg 15 %, under its row
     - medium
     - the seven top plates hang from one TopMetal1 spine reached by one branch, which
       open_filter_cap cuts
     - [[fault]] open_filter_cap on bias_dac_supply
     - covered: 12.2 / 10.6 / 14.3 uA/V with the branch cut
   * - R36 tail-cap fault only 3 times
     - MNT's 3.1 to 3.4 pF stays on NTF after the cut
     - medium
     - the tail row tightened to 1.5 times its worst extracted corner: 8.1 uA/V (5.42 at
       ff_cold); the PG cap to VDD stays unused, since it would hide the cut
     - [[fault]] open_tail_filter_cap on bias_tail_supply
     - covered: 13.4 / 12.3 / 14.9 uA/V with the cut, against 8.1
   * - R37 CMFB diode pole
     - the tail mirror's diode node sits at 26.4 MHz (1 um sink) or 6.95 MHz (2 um): 60 deg
       needs a unity-gain frequency at or under 10.5 or 3.6 MHz
     - high
     - the three-pole condition in the CMFB's sizer
     - the cmfb bench's loop gain and phase margin
     - waits: cmfb cell
   * - R38 operating points on the block
     - every .op of the joined extracted cells fell back to gmin stepping, 3.85 to 5.61 s
     - high
     - ``[spice] options = "klu"`` in signoff/rx_mixer.toml; the psrr average over 17
       distinct LO states
     - the budget document, timed on the joined deck
     - partly: KLU is set for every run but the bias bench, whose .op failed to converge with
       it at ff_hot and on a cut-cap copy and which runs on Sparse (29 s a corner against
       8 s); the joined redrawn deck is timed in the budget document; the psrr bench waits
   * - R39 transient points on the block
     - 30 to 35 ms a point on the joined extracted cells (5.4 to 6.8 ms with KLU)
     - high
     - KLU; the fewest, widest fingers; the noise transients on the core with the bias cells
       as port equivalents
     - the budget document's counts and ms a point (``studies/joined_cost/run.py``)
     - partly: counted for the redrawn cell in the budget document; the noise method waits

Second review of the plan
-------------------------

The runs behind R8 and R11..R16, on the gilbert_core schematic at tt, one ngspice thread
(``bash studies/review4/run.sh`` after ``make build``; ``tests/test_review4.py`` runs it in CI
and pins each figure below).

- Case 1 (R11). With no tail current the quad's VBE is 0.32 V, so at DC with VDD at 3.6 V the
  quad V_CE is set by leakage: 1.52 V at gmin 1e-12 S and 1.37 V at 1e-15 S, and the input pair
  sees 2.08 V. In the 1 us ramp with VB_LO behind a 50 kohm / 40 pF filter the quad sees 3.14 V
  at 1.0 us, when VB_LO has reached 0.944 V. VDD, VB_LO, VB_RF and a 2 mA tail on one
  unfiltered 1 us ramp keep the quad at 1.12 V and the input pair at 0.70 V
  (``case1_startup_vce.sp``).
- Case 2 (R12). +3 mV in series with the bases of Q3 and Q5 and 2.2 mA/V of tail ripple: the
  LO-averaged transfer gives 92.5 dB at the two LO peaks, 23.0 dB at the two crossings,
  37.9 dB at 32 phases and 38.0 dB at 64; a running-LO transient with 10 mV of ripple gives
  38.5 dB (51 008 points). The hand estimate of the offset path is 0.0121 V/V, 38.3 dB
  (``case2_psrr_phases.sp``).
- Case 3 (R13). A filter of tau 2.0 us (79.6 kHz) reaches 0.944 V of a 2.4 V step at 1 us and
  comes within 1 % at 9.21 us; 10 us is 500 k points at 20 ps and 10 k at 1 ns
  (``case3_settling.sp``).
- R8 and R14. With all three legs filtered the quad reaches 2.86 V at 1.0 us; the filters
  carrying base current hold VB_LO at 2.275 V and VB_RF at 1.570 V at 12 us
  (``r8_all_filtered.sp``). Every .op of these decks needed gmin stepping.
- R15. The npn13G2 card gives vce_max 1.6 V, vbe_max 1.6 V and vbc_max 5.1 V and no lower
  V_CE bound.
