Design review cases of lean-bias
================================

The cases below held for the plan (the architecture document, version of 2026-12-21). Each was
simulated on the gilbert_core schematic at tt, one ngspice thread, by the decks in
``studies/review4/``::

    make build
    bash studies/review4/run.sh

``tests/test_review4.py`` runs the same script in CI and pins each statement below.

Second review of the plan (issue 4)
-----------------------------------

Case 1: the planned start-up order overstresses the quad
    The plan raises VB_LO first with the tail off. With no tail current the quad's VBE is
    0.32 V, not 0.6 V, so at DC (VDD 3.6 V, LO bases 2.4 V, RF bases 0 V) the quad V_CE is set
    by leakage: 1.52 V at gmin 1e-12 S, 1.37 V at 1e-15 S. The input pair sees 2.08 V.
    During the ramp it is worse: VDD 0 to 3.6 V in 1 us with VB_LO behind a 50 kohm / 40 pF
    filter (tau 2.0 us) puts 3.14 V on the quad at 1.0 us, when VB_LO has reached 0.944 V.
    Raising VDD, VB_LO, VB_RF and a 2 mA tail on one 1 us ramp with no filter keeps the quad at
    1.12 V and the input pair at 0.70 V. Limit: 1.5 V. Deck: ``case1_startup_vce.sp``.
    State: not built yet. The rule stands in the bias_gen row of the pending list: the three
    legs rise together with the filters bypassed during start-up.

Case 2: PSRR at two static LO phases does not see quad mismatch
    With +3 mV in series with the bases of Q3 and Q5 (the two offsets add in the differential
    output) and a tail ripple of 2.2 mA per volt of supply ripple, the LO-averaged small-signal
    transfer gives a PSRR of 92.5 dB with N = 2 phases at the LO peaks, 23.0 dB with N = 2 at
    the LO crossings, 37.9 dB with N = 32 and 38.0 dB with N = 64. A transient with the LO
    running and a 10 mV ripple gives 38.5 dB (51 008 points). N = 2 at the peaks reads 54 dB
    high (the case said 74 dB); N = 32 agrees with the transient within 0.6 dB. The hand
    estimate of the offset path is 0.0121 V/V (38.3 dB). Limit: 40 dB. Deck:
    ``case2_psrr_phases.sp``.
    State: not built yet. The psrr rows of the pending list carry the rule: at least 32 equally
    spaced LO phases, and the running-LO check also on one mismatch sample with a known quad
    offset.

Case 3: the supply-ramp runs end before the filtered legs settle
    A leg filter of tau 2.0 us (pole 79.6 kHz) reaches 0.944 V of a 2.4 V step at 1 us (39 %)
    and comes within 1 % after 9.21 us. A run of 50 k points at 20 ps ends at 1 us. At 10 us,
    20 ps gives 500 k points and 1 ns (LO off) gives 10 k points. Deck: ``case3_settling.sp``.
    State: not built yet. The vce_max and startup_time rows of the pending list carry the rule:
    the ramp runs go on until every leg is within 1 % of its final value, at least five filter
    time constants after the ramp, with a 1 ns maximum step where the LO is off.

Further points seen in the same runs
    - With VB_LO, VB_RF and the tail each behind a tau 2 us filter, the quad V_CE reaches
      2.86 V at 1.0 us; the design review's R8 states 1.83 V. Deck: ``r8_all_filtered.sp``.
    - In the same run a 50 kohm leg filter that carries base current holds VB_LO at 2.275 V
      and VB_RF at 1.570 V at 12 us (steps of 2.4 V and 1.7 V): the legs need a buffer after
      the filter, or the stack moves by 0.12 V and with beta.
    - The DC case at gmin 1e-12 S and 1e-15 S (1.52 V and 1.37 V) comes from the two .op runs
      of ``case1_startup_vce.sp``; every .op of these decks needed gmin stepping to converge.
    - The npn13G2 model card gives vce_max 1.6 V, vbe_max 1.6 V and vbc_max 5.1 V and no lower
      bound on V_CE; the plan's 0.4 V floor for the quad has no source there.
    - 20 ns + 1 us at a 20 ps step is 51 008 points, not the 75 k of the plan's psrr row.
