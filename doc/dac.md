# dac

The dac cell cancels the mixer's offset by injecting a current into one of the loads. It holds
15 sg13_hv_pmos unit sources on bias_gen's gate line DACG, in binary groups of 8, 4, 2 and 1
units (D3..D0), and steers the sum of the groups that are on to OUTP or OUTN by the sign D4. The
code is sign-magnitude, so all of the DAC's current goes to one side and there are two zero
codes (D4 low and D4 high with D3..D0 low). D4..D0 are static 3.3 V CMOS levels.

| port | use |
|---|---|
| VDD, VSS | supply; VSS ties the substrate |
| DACG | the units' gate line from bias_gen's dac leg, filtered to VDD there |
| OUTP, OUTN | into the loads of gilbert_core, at VDD - 0.9 V in the block |
| D4 | sign: low sends the current to OUTP (positive codes), high to OUTN |
| D3..D0 | magnitude, binary, D3 the MSB group of 8 units |

## Circuit

- Each unit MU (W 50.07 um, L 2 um, 6 fingers) is one copy of bias_gen's diode MPDD, so its
  current is the dac leg's unit current, 18.2 uA at tt.
- Each unit sits under its own cascode MC (W 41.7 um, L 1 um). The cascode's bulk is its source,
  in an NWell of its own, so its VSG carries no body effect and the sizer's tables hold.
- The cascode gate VC is one diode VSG under VDD: the diode MCB (W 5.88 um, L 2 um) is fed by
  216 kohm of rppd to VSS, which lies on an NWell tied to VDD. MCB runs at a lower density than
  the cascodes, so each unit's VSD is the difference of the two VSG, 0.35 V at tt.
- The cascode drains of a group join on the group's drain line G0..G3; the 8 MSB units share G3
  (design review R7). Each group has a magnitude switch MW to the summing node SUM and a dump
  switch MX to VSS, so a group's current never stops and its drain line moves only between
  two levels.
- The sign switches MSP and MSN take SUM to OUTP or OUTN. Five inverters (MIP/MIN, W 2 and
  1 um, L 0.5 um) make the complements D4B..D0B.
- Five dummy units (every terminal on VDD) complete the array.

We chose a cascode gate from VC rather than a gate shared with DACG (a self-cascode), because
the shared gate left the unit 0.07 to 0.23 V of VSD at five corners in a first sketch (cascodes
50 to 400 um wide at L 0.5 and 1 um, bulk on VDD). VC follows VDD less the ripple of MCB's VSG,
1 / (1 + gm_b R), which is the dac cell's own supply path beside bias_gen's dac leg.

## Sizing

`lean-bias size bias` sizes the cell from the dac leg (it owns the gate line) and writes
sizing/dac.yaml, xschem/dac.sch and xschem/dac.sym; `make build` holds them with `--check`.
The spec's dac group gives the unit's VSD (0.35 V), the cascode's L (1 um) and gm/ID (10 /V),
VC's current (10 uA), and the switches' L (0.4 um) and drop at full current (40 mV each, at
tt). The sizer evaluates the unit at the worst output, VDD - 0.9 V + I_FS RL / 2 (the side that
carries the DAC's current, with the CMFB holding the mean), at the three corners and the four
crossings, at 3.3 V and 3.6 V, and refuses a unit or cascode under 2 / (gm/ID) of VSD.

`lean-bias size bias` on this landing, 2026-12-22:

| corner | unit | full scale | unit VSD | cascode VSD | switch drops | output | r_out |
|---|---|---|---|---|---|---|---|
| tt | 18.08 uA | 271.2 uA | 0.351 V | 0.351 V | 75.8 mV | 2.522 V | 35.1 Mohm |
| ss_hot | 16.27 uA | 244.1 uA | 0.380 V | 0.303 V | 93.4 mV | 2.524 V | 19.5 Mohm |
| ff_cold | 20.31 uA | 304.7 uA | 0.318 V | 0.401 V | 62.3 mV | 2.519 V | 43.7 Mohm |

- Least unit VSD 0.295 V against its 0.212 V floor (ss_cold, 3.3 V); least cascode VSD 0.263 V
  against 0.232 V (ff_hot, 3.6 V).
- Switches: MW0..MW3 and MX0..MX3 W 2.76, 5.51, 11.0 and 22.0 um, MSP and MSN 41.3 um, all at
  L 0.4 um.
- Supply ripple at 1 MHz, tt, full scale, with DACG and the outputs held to VDD: 0.71 uA/V from
  VC and 1.21 uA/V in quadrature through the on switches' gate capacitance (their channels
  follow the output, their gates sit at VSS), 1.41 uA/V in all. The ac run of the dac
  schematic in tests/test_size_dac.py gives 1.12 uA/V (the same deck by hand, 2026-12-22). A
  first cut with 20 mV switches at L 0.5 um read 3.0 uA/V, which is why the switches now drop
  40 mV at L 0.4 um.

## Layout

layout/dac.py draws the cell with the SG13_dev PCells inside a closed p+ ring on VSS, 213.2 x
78.0 um (16 748 um2 as signoff measures it, implants included).

- The units and the dummies lie in two rows of 10 slots, `D32301323D` over `D3231D323D` (digit:
  the unit's group, D: dummy), the second row the first mirrored about a VDD tie between them.
  Groups 3, 2 and 1 have their centroid at the array's centre; the LSB faces the centre dummy.
- Each cascode sits under its unit in its own NWell tied to the unit's drain U.
- DACG is one Metal2 line in the channel between the rows and enters from the left. VDD Metal2
  (the units' sources) runs on both sides of it, the VDD tie under it and a VDD Metal4 strap
  over it.
- The cascode drains join on Metal3 tracks above and below the array; the two tracks of a
  group meet on a Metal2 lane right of the array, and each lane enters its MW/MX pair through
  one Metal3 segment. G3's segment is the only path from the 8 MSB drains to MW3 and MX3, which
  is what open_dac_msb cuts (design review R7).
- A column right of the array holds, from the top, MSP and MSN (mirrored), the four MW/MX pairs
  and the inverters. OUTP and OUTN leave on Metal3 at the top edge (towards the core), D4..D0
  on Metal4 at the bottom edge (away from the LO and RF pins).
- MCB and the RCB chain lie under the array on an NWell tied to VDD.

Checks of the layout (the signoff run of 2026-12-22 on this landing, `make lvs-kit` and `make balance`):

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| signoff lvs | 67 devices and 10 ports match |
| signoff pex ("rc") | 835 fF and 1 088 resistors of wiring |
| the kit's KLayout LVS | match |
| balance, OUTP / OUTN | 4.67 / 4.66 fF, +0.24 % (limit 3 %) |

The extracted cell has 230 MOS instances (one a finger: 225 sg13_hv_pmos, 5 sg13_hv_nmos), 11
rppd, 1 088 wire resistors and 908 capacitors.

The DACG pin sits about 4.9 um inside the ring's left edge, so that the line does not cross the
VSS ring; rx_mixer reaches it from Metal3 or above. The balance configuration asks for an LO
pair on every cell, so the dac's names D4/D4B there with no pair to couple into.

## The dac_cell bench

benches/dac_cell.sp joins the extracted bias_gen and dac: DACG from bias_gen's dac leg, OUTP and
OUTN held by sources 0.9 V under VDD (the output common mode that the CMFB holds), TAIL at the
stack's tail node and CMI at 1.0 V as in the bias bench. One DC sweep of a code source walks the
32 code states from +15 down to -15, both zero codes included; between two codes each digital
line moves in two quarter-code steps and holds, since a direct step fell back to gmin stepping
at every code. An .ac at 10 Hz on OUTP at +15 gives the output resistance; at 1 kHz the output
capacitance already made it read 6 % low against the two-point DC figure. The post,
lean_bias.dac_bench, reads the sweep, checks every digital line's level at each code, and
prints:

- `unit_ua` and `full_scale_ua`: (I_d(+15) - I_d(-15)) / 30 and / 2, with I_d = I_OUTP - I_OUTN;
- `fs_error_pct`: the full scale against `size bias`'s prediction at the run's corner;
- `monotonic`: 1 when the 30 steps (-15 to -1, -1 to -0, +0 to +1, +1 to +15) all move I_d
  the same way, and `min_step_lsb`, the least step over the mean step;
- `leak_p0_na`, `leak_m0_na`: the outputs' current at +0 and -0 (2.4 pA of each is the bench's
  1 Tohm rshunt).

Project rows: `dac_cell_full_scale` (fs_error_pct within +/-10 % at tt, ss_hot and ff_cold),
`dac_cell_full_scale_mc` (the same over 30 mismatch samples at tt), `dac_cell_monotonic` and
`dac_cell_monotonic_mc`; stretch rows for the spread of the full scale, the least step and the
output resistance. The block's own dac rows (spec:dac_range and the rest) follow with rx_mixer.

Signoff run of 2026-12-22 on this landing (extracted):

| corner | unit | full scale | against size bias | monotonic | least step | r_out | leakage +0 / -0 |
|---|---|---|---|---|---|---|---|
| tt | 18.21 uA | 273.1 uA | +0.70 % | 1 | 0.9998 LSB | 63.3 Mohm | 60.0 / 60.0 pA |
| ss_hot | 16.43 uA | 246.4 uA | +0.94 % | 1 | 0.9999 LSB | 52.3 Mohm | 41.2 / 41.2 pA |
| ff_cold | 20.41 uA | 306.1 uA | +0.47 % | 1 | 0.9998 LSB | 67.7 Mohm | 60.0 / 60.0 pA |

The code table at tt (same run): each step of the differential current is 18.20 to 18.22 uA,
from -273.09 uA at -15 through 0.00 uA at both zero codes to +273.09 uA at +15, and the side
away from the sign carries under 0.1 nA.

Over 30 mismatch samples at tt (same run): the full scale lies 4.1 % under to 5.5 % over the
prediction (mean +0.80 %, sigma 2.72 %), every sample is monotonic, and the least step is 0.982
to 0.998 LSB. The spread of the full scale is bias_gen's (its reference and the MPDD diode
against the units); the units themselves keep every step within 2 %.

## Second checks

- The unit current by hand, tt (tests/test_dac_bench.py, schematic, 2026-12-22): the gm/ID
  table at the simulated VSG (0.8651 V) and unit VSD (0.3506 V) gives 18.25 uA, the bench
  18.27 uA (full scale 274.1 uA, 15 units by hand 273.8 uA); the test holds both within 2 %.
- The output resistance, same run: 64.6 Mohm from the .ac at 10 Hz, 63.9 Mohm from two DC
  points 100 mV apart at reltol 1e-7; the test holds them within 5 %. The sizer's gm r_o
  product predicts 35.1 Mohm at tt, a factor 1.8 under; RL,eff changes by 0.001 % either way.
- size bias's full scale against the bench: within 1 % at the three corners (above), and
  the schematic within 3 % at tt in pytest.

## Fault

open_dac_msb (tests/faults/open_dac_msb.patch) leaves out G3's one segment into MW3 and MX3 in
the layout and moves their sources to G3_CUT in the schematic, so LVS still matches and the 8
MSB units' drains float. Signoff run of 2026-12-22: full scale -52.97, -52.86 and -53.06 %
against the prediction (tt, ss_hot, ff_cold), where 7/15 of the full scale is -53.3 %; the
fault fails dac_cell_full_scale at every corner. Its block-level entry on spec:dac_range waits
for rx_mixer.

## Cost

A dac_cell run takes 28 to 54 s at tt and ss_hot and 416 s at ff_cold (signoff run of
2026-12-22, 8 runs at once), where the sweep fell back to gmin stepping 24 times; the
33 runs come to about 1 720 core-seconds, the fault's three to about 530. KLU failed the
joined .op at tt, so the deck sets Sparse as the bias bench does.
