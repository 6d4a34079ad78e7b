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

- Reference. Q1 (one Nx 1 unit) and Q2 (eight, the 8 around the 1 in the layout to come), each
  diode-connected, so every npn13G2 has V_CE = VBE at any supply. R1 sits above Q2. R2A and R2B
  hang from nodes A (Q1) and B (R1, Q2). The PMOS mirror MP1/MP2 sets equal branch currents, and
  the matched NMOS pair MN1/MN2 holds B at A. Each branch then carries
  I = VT ln 8 / R1 + VBE / R2. R2/R1 comes from dVBE/dT of the npn13G2 tables, so the sum is
  nearly flat in temperature.
- Start-up. MS2, a weak PMOS pull-up (0.5/20 um), lifts SU while NG is low, and MS1 then pulls PG
  down. Once NG is up, MS3 holds SU low. MS2's current flows for as long as the reference runs.
- Legs. Each leg takes its own PMOS copy of PG, so a fault in one leg moves no other.
  - tail: an NMOS diode, a 210 kohm/7.4 pF filter to VSS, and the sink MNT.
  - dac: an NMOS diode and sink pull the DAC unit's current through MPDD, one DAC unit wired as a
    diode from VDD. The gate line goes through a 40 kohm filter onto 7 cap_cmim tied to VDD. Each
    cap's top plate carries the gate line and its Metal5 bottom plate VDD (design review R26).
  - cmfb: an NMOS sink pulls one reference current through RDROP (rppd at RL's width, so the
    drop tracks RL) from VDD. It is filtered to VDD. MNCI is the amplifier's sink.
  - vb_lo and vb_rf: a PMOS copy drives the set resistor and the replica MP*R. The replica's
    current is pulled out again at its gate by an NMOS sink, so the set resistor carries one
    reference current. The replica's gate goes through a 301 kohm/7.4 pF filter to the follower
    MP*F. The follower's VSG cancels the replica's, and its source carries VBLO or VBRF.
- No cascodes. The mirrors are 2 um long, and the sizer takes each copy's current at its own VDS
  from the tables, so the leg figures below include the VDS errors.

## Sizing

`lean-bias size bias` on the committed legs, 2026-12-21:

| figure | value | from |
|---|---|---|
| reference | 20.00 uA at tt (6.70 uA PTAT + 13.30 uA VBE/R2) | legs.reference_ua |
| R1, R2 | 8 832 ohm, 54 123 ohm (rppd w 0.5 um) | R2/R1 = 6.13 for dVBE/dT -1.098 mV/K (mean of ss and ff, -40 to 85 C, at 10 uA) |
| reference mirror | MP1, MP2 55.05/2 um; MN1, MN2 16.42/2 um | gm/ID 8 /V |
| tail sink MNT | 559.72/2 um, 56 fingers | gm/ID 6 /V; 0.38 V of the 0.69 V tail node at tt |
| dac filter | 40 kohm, 7 x 70 x 70 um cap_cmim (51.5 pF) | 45 fF of gate line to VSS within 2 uA/V of full-scale ripple |
| other filters | 210 to 309 kohm, one 70 x 70 um cap_cmim each | pole 70 kHz at tt with the gate on the line counted |
| bias_gen supply | 281 uA at tt | reference, copies and followers; the legs' outputs left out |

The sizer refuses a sizing that leaves a mirror or sink without headroom at any corner or
crossing at 3.3 V, gives any npn13G2 a V_CE above 1.5 V at 3.6 V, or puts a pole above 80 kHz
at tt or 100 kHz at ff_cold. The least headroom margin is +0.308 V, on MNT at ff_hot (0.687 V
against 0.379 V).

## Legs, predicted and simulated

Each leg's output goes into a source at its operating voltage: TAIL at the stack's tail node
(0.687 V at tt), CMI at 1.0 V, and a full-scale DAC replica (15 units) with its drain 0.9 V
under VDD. The bench is tests/cases/bias_gen_op.sp on the schematic netlist, run by
tests/test_bias_bench.py in the pytest of this landing:

| leg | tt, predicted | tt, schematic | ss_hot, predicted | ss_hot, schematic | ff_cold, predicted | ff_cold, schematic |
|---|---|---|---|---|---|---|
| reference | 20.00 uA | 20.27 uA | 18.10 uA | 18.42 uA | 22.33 uA | 22.55 uA |
| tail | 1.403 mA | 1.420 mA | 1.270 mA | 1.291 mA | 1.567 mA | 1.577 mA |
| dac, full scale | 272.8 uA | 275.4 uA | 245.5 uA | 248.7 uA | 306.5 uA | 308.7 uA |
| cmfb drop | 0.900 V | 0.906 V | 0.899 V | 0.911 V | 0.904 V | 0.905 V |
| VB_LO | 2.350 V | 2.345 V | 2.367 V | 2.377 V | 2.336 V | 2.315 V |
| VB_RF | 1.690 V | 1.687 V | 1.697 V | 1.705 V | 1.686 V | 1.671 V |

- Every leg lies within 2 % of its prediction. The test holds each within 10 %, the reference
  within 3 %, the tail mirror's ratio within 2 % of the .op, and the tail filter's pole within
  10 % of an .ac with a current injected at its diode node.
- The reference needed the mirror's VSD error and the NMOS pair's VGS error in its equation.
  Without them the first sizing read 5 % low, because MN2's larger VDS lifts B 3 mV above A
  (54 mV across R1).
- The legs follow the reference over the corners, about +/-11 %. VB_LO spans 2.327 to 2.367 V
  over the corners and crossings, against the 2.35 V that `size mixer` judged the stack at.
  `size bias` therefore runs the core's stack again on its own VB_LO, VB_RF and CMFB drop at
  each corner and crossing, and refuses a miss. The worst margin is +0.031 V (input V_CE,
  ff_cold, code -15, LO crossing, 3.3 V, -2 sigma), against +0.041 V on the ideal levels.
- Reference drift between ss_cold (-40 C) and ss_hot (85 C): the schematic gives -8 ppm/C and
  the hand sum -93 ppm/C (1.1 % over 125 C). Listed as miss:bias:reference_drift.

## PSRR budget

The sizer prints each leg's supply transfer at the ripple frequency. The budget of each row is
twice the predicted value (6 dB), so a cut filter cap must fail it.

| leg | predicted at 1 MHz, tt | with its cap cut | schematic .ac, tt |
|---|---|---|---|
| tail | 5.29 uA/V | 75.7 uA/V | 9.47 uA/V |
| dac, full scale | 1.76 uA/V (1.61 uA/V without the 45 fF of wiring) | 23.0 uA/V | 2.13 uA/V |
| cmfb drop | 4.57 mV/V | 65.4 mV/V | |
| VB_LO | 10.8 mV/V | 146 mV/V | 15.3 mV/V |
| VB_RF | 7.18 mV/V | 97.7 mV/V | |

- The hand transfer starts from the reference's own supply sensitivity, taken from its DC
  equation, and each copy's gds from the tables. It then adds the ripple that the copies'
  gate-drain overlap puts on PG, through MP1's 1/gm. In the schematic, PG moves 3.9 mV/V
  against VDD at 100 Hz and 11.8 mV/V at 1 MHz. Last comes the filter's attenuation.
- The dac leg agrees within 3 dB: 1.61 against 2.13 uA/V, 2.4 dB (tests/test_bias_bench.py).
  The tail leg reads 5.0 dB low and VB_LO 3.0 dB low, so some capacitance at PG or NG is still
  missing from the equation. Listed as miss:bias:supply_transfer.
- The dac leg is the one the budget was written around: 2 uA/V of full-scale ripple for 55 dB
  PSRR at codes +/-15. The schematic gives 2.13 uA/V at tt with no wiring on the gate line.
- The replica's drain in the bench moves with VDD, as the DAC outputs do under their loads. An
  earlier bench held it to ground and read 8.4 uA/V, through the replica's gate-drain
  capacitance.

## Layout

layout/bias_gen.py places every device of the record as an SG13_dev PCell in one column of
bands, one leg after another. Each terminal leaves on a Metal2 stub at its own height to its
net's vertical Metal3 lane, so stubs never meet. The 11 cap_cmim stand in a column of their own.
Each gate line reaches its caps' top plates on TopMetal1 and each rail their Metal5 bottom
plates. A closed p+ ring on VSS encloses the devices.

- The HV MOS PCell leaves its fingers apart, so the generator joins sources, drains and gates
  itself. Each PMOS band has its own NWell, so the replicas and followers sit on their sources.
- Every rppd is a chain of straight segments (b = 0, at most 40 um each). The kit's LVS deck
  reads a bent rppd's length its own way (the longest segment plus a bend share), so a bent one
  fails its property check.
- MNT's source leaves on a 1 um Metal1 and Metal2 bar with a row of vias. On the first layout
  its 0.4 um collector and 0.5 um stub put about 12 ohm under the sink and cost 12 % of the tail
  current. With every wire resistor shorted, that extraction gave the schematic's tail within
  0.1 % at ff_cold. MNTD sits next to MNT, so both sources meet
  the VSS lane at nearly the same point.
- Area 148 610 um2 (signoff's figure), most of it the caps. DRC is clean on the kit's decks.
  signoff lvs and pex ("rc") pass, and the kit's KLayout LVS gives a match.
- The ring has the exposure that miss:layout:guard_ring_psd names for gilbert_core: a missing
  pSD strip on it is seen by no check until the layout check exists.

## Extracted

`signoff sim signoff/rx_mixer.toml bias --corner C` on the extracted cell, 2026-12-22:

| figure | tt | ss_hot | ff_cold | predicted, tt |
|---|---|---|---|---|
| tail | 1.354 mA | 1.241 mA | 1.490 mA | 1.403 mA |
| dac, full scale | 278.5 uA | 251.2 uA | 312.8 uA | 272.8 uA |
| cmfb drop | 0.921 V | 0.923 V | 0.922 V | 0.900 V |
| VB_LO | 2.334 V | 2.367 V | 2.301 V | 2.350 V |
| VB_RF | 1.672 V | 1.692 V | 1.653 V | 1.690 V |
| reference drift (CMI, -40 to 85 C) | -42.1 ppm/C | -18.7 ppm/C | -59.1 ppm/C | |
| tail supply at 1 MHz | 21.5 uA/V | 17.5 uA/V | 26.4 uA/V | 5.29 uA/V (budget 10.6) |
| dac supply at 1 MHz | 6.23 uA/V | 4.74 uA/V | 8.45 uA/V | 1.76 uA/V (budget 3.52) |
| cmfb supply at 1 MHz | 19.6 mV/V | 17.4 mV/V | 22.3 mV/V | 4.57 mV/V (budget 9.13) |
| VB_LO supply at 1 MHz | 24.1 mV/V | 24.8 mV/V | 24.3 mV/V | 10.8 mV/V (budget 21.5) |
| VB_RF supply at 1 MHz | 20.1 mV/V | 21.7 mV/V | 19.1 mV/V | 7.18 mV/V (budget 14.4) |

- Every leg's DC figure is within 5 % of its prediction at the three corners.
- Every supply transfer lies above its budget, so the five rows (bias_tail_supply and the rest)
  are stretch rows for now, each miss a sizer: row. The extracted gate line DACG has 68.2 fF to
  VSS against the 45 fF of R26, and the extraction adds capacitance at PG, NG and the diode
  nodes that the hand transfer does not count.
- The faults open_filter_cap and open_tail_filter_cap wait for binding supply rows.
- Start-up charge of the filtered nodes (design review R21, R29) comes with the start-up bench.
