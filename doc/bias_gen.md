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
| DACG | dac | the DAC units' PMOS gate line, filtered to VDD |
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
- Start-up. MS2, a weak PMOS pull-up (0.5/20 um), lifts SU while NG is low, and MS1 then pulls
  PG down. Once NG is up, MS3 holds SU low. MS2's current flows for as long as the reference
  runs.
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
| dac, full scale | 3.523 uA/V | 2.23 uA/V | 0.98 uA/V | 1.97 / 1.49 / 2.69 uA/V | 12.2 / 10.6 / 14.3 uA/V |
| cmfb drop | 9.133 mV/V | 3.48 mV/V | 3.23 mV/V | 4.40 / 3.73 / 5.35 mV/V | |
| VB_LO | 21.53 mV/V | 4.79 mV/V | 3.56 mV/V | 6.84 / 6.24 / 7.60 mV/V | |
| VB_RF | 14.36 mV/V | 3.44 mV/V | 2.78 mV/V | 5.67 / 5.20 / 6.28 mV/V | |

- Extracted figures are from the clean-clone CI run of 2026-12-22 (`signoff run`,
  spec/values.csv),
  the cap-cut ones from `signoff sim` on the copies patched by tests/faults/open_filter_cap.patch
  and open_tail_filter_cap.patch. The schematic ones are `signoff sim ... bias --schematic`.
- The first extraction read tail 21.5, dac 6.23 uA/V, cmfb 19.6, VB_LO 24.1 and VB_RF
  20.1 mV/V at tt, 2 to 4 times over.
- The dac leg meets the 2.0 uA/V of the 55 dB share of the PSRR budget at tt and ss_hot, not
  at ff_cold (miss:bias:dac_leg_55db). About half of what is left is DACG's 26.1 fF to VSS, and
  most of that is Magic's fringe from each cap_cmim's TopMetal1 plate to the substrate. A lone
  cap_cmim extracted by Magic shows 9.9 fF from its top plate to the substrate with or without
  a Metal5 sheet 9 um past its edges, although its own Metal5 bottom plate lies under the whole
  plate.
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

## Start-up charge

Each filtered line must reach its level at start-up. A line filtered to VDD starts at VDD, since
its cap holds it there as VDD rises, and must fall; one filtered to VSS starts at 0 and must
rise. `studies/startup_charge/run.py` (the schematic's .op at tt, the caps and gate loads that
`size bias` counts) gives the charge and the current that delivers it in 0.45 us:

| line | C | swing | charge | current for 0.45 us |
|---|---|---|---|---|
| NTF (tail) | 10.85 pF | 0.922 V | 10.0 pC | 22.2 uA |
| DACG (dac) | 56.51 pF | 0.865 V | 48.9 pC | 108.6 uA |
| CMREF (cmfb) | 7.36 pF | 0.908 V | 6.7 pC | 14.9 uA |
| GLF (vb_lo) | 7.55 pF | 1.558 V | 11.8 pC | 26.1 uA |
| GRF (vb_rf) | 7.55 pF | 0.898 V | 6.8 pC | 15.1 uA |
| PGF (followers' feeds) | 8.27 pF | 0.866 V | 7.2 pC | 15.9 uA |

The start-up issue supplies these (design review R21, R29). The PG cap to VDD, kept in reserve,
is not drawn, so PG needs no extra pull-down.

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
  with a dummy at each row end (QD1 to QD6, all terminals on VSS). Each C pin climbs on Metal3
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
- Area 268 590 um2 (signoff's figure; 148 610 um2 before the redraw), most of it the caps:
  12 cap_cmim of 70 x 70 um, 58 800 um2 of MIM and 88.3 pF at tt (51.5 pF on DACG, 7.36 pF on
  each other line), in two columns with their sheets. DRC is clean on the kit's decks. signoff
  lvs and pex ("rc") pass, and the kit's KLayout LVS gives a match.
- The ring has the exposure that miss:layout:guard_ring_psd names for gilbert_core: a missing
  pSD strip on it is seen by no check until the layout check exists.

## Extracted

The clean-clone CI run of 2026-12-22 (`signoff run signoff/rx_mixer.toml`, the bias bench's
run logs):

| figure | tt | ss_hot | ff_cold | predicted, tt |
|---|---|---|---|---|
| tail | 1.388 mA | 1.266 mA | 1.536 mA | 1.403 mA |
| dac, full scale | 276.0 uA | 249.0 uA | 309.6 uA | 272.8 uA |
| cmfb drop | 0.901 V | 0.905 V | 0.900 V | 0.900 V |
| VB_LO | 2.329 V | 2.362 V | 2.297 V | 2.350 V |
| VB_RF | 1.680 V | 1.697 V | 1.663 V | 1.690 V |
| reference drift (CMI, -40 to 85 C) | -45.4 ppm/C | -23.1 ppm/C | -61.2 ppm/C | |

- Every leg's DC figure is within 2 % of its prediction at the three corners.
- At the four crossings (`studies/bias_crossings/run.py` on signoff's extracted deck, once,
  outside CI) every leg row holds: tail 3.74 / 5.36 / 3.53 / 5.74 uA/V, dac 1.80 / 2.24 / 1.52
  / 2.65 uA/V, cmfb 3.96 / 4.98 / 3.69 / 5.38 mV/V, VB_LO 6.03 / 7.87 / 5.98 / 7.96 mV/V and
  VB_RF 5.02 / 6.50 / 4.99 / 6.55 mV/V (ss_cold / ff_hot / fast_active / slow_active), and
  every DC figure lies within 2 % of its prediction.
- The bench's .op of the extracted cell failed to converge with KLU at ff_hot (default gmin),
  at ff_cold (gmin 1e-15 S) and, on the open_filter_cap copy, in the temperature sweep at
  -40 C (gmin 1e-10 S). The bench therefore runs on Sparse 1.3 with gmin 1e-10 S, which
  converged on all 13 decks tried (seven points, both cut-cap copies at three corners) and
  gave the same figures within 0.2 %, at about 29 s a run against 8 s.
