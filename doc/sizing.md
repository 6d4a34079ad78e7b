# Sizing of rx_mixer

`lean-bias size mixer --spec specs/rx_mixer_2g4.yaml` sizes gilbert_core and the bias figures
that bias_gen, the DAC and the CMFB will take from it. It reads the design intent
(specs/rx_mixer_2g4.yaml), the locked limits and corners, and the device tables of `make build`.
It writes the sizing record sizing/gilbert_core.yaml, the leg figures sizing/legs.yaml and, through
the xschem writer, the sized attributes of xschem/gilbert_core.sch. The layout follows from the
record in `make build`, and `size mixer --check` in `make build` fails when a committed file
differs from what the sizer writes.

## The block as the sizer sees it

- The CMFB holds the mean drop of each load at 0.9 V (a temperature-flat reference drop in rppd
  ratio), so the tail is whatever 2 x 0.9 V / RL asks for at each corner, plus the DAC current
  at a nonzero code. At code +15 the whole DAC current (15 I_u) enters one load.
- The CMFB sense pair (2 x 25 kohm across the outputs) loads each output with 25 kohm for the
  differential signal. The DAC cells' output resistance loads the side that takes the current.
- VB_LO and VB_RF come from sg13_hv_pmos source followers. Each has a current source from VDD
  and a gate set by a replica, so each needs VDD - VB and VB - VSG of at least 2 / (gm/ID) of
  the source beside it (0.2 V at 10 /V).
- The reference at +/-2 sigma scales VB_LO, VB_RF, the CMFB drop and I_u together (one reference
  feeds them all). Its sigma, 1.5 %, is our first estimate; the Monte Carlo of bias_gen will
  replace it.
- Gain is G = eta (2/pi) alpha_q RL,eff / (RE/alpha_in + dVBE/dIc), with RL,eff = RL || 25 kohm
  || r_o,DAC and dVBE/dIc the isothermal figure of the npn13G2 table. The wire-resistance
  stand-in's 0.28 dB (the cell report of gilbert_core) is taken off.

## Order of the sizing

1. Nx of the quad and of the input pair: the smallest Nx whose unit current at tt, code 0, LO
   peak stays at or below 0.6 mA (quad) and 0.3 mA (input pair) a unit of Nx. Each device is two
   units, as the common-centroid layout places them.
2. RL from the load drop: RL = 0.9 V / (alpha_in alpha_q I_tail / 2) at tt, with I_tail 2.0 mA.
3. I_u from the DAC range: I_u = SI I_tail / (15 (1 - SI)) at SI 12 %.
4. RE: the longest rppd on the 5 nm grid that keeps G at or above 7.5 dB at tt and 7.0 dB (1 dB
   over the locked 6 dB) at every corner, the least over codes -15, 0 and +15. The margin comes
   from Gm, not RL, because RL eats the quad's V_CE at ss_hot.
5. VB_LO and VB_RF: the pair on a 10 mV grid with the greatest least margin over the stack's
   252 points (below), found by a linear program on the margins and checked exactly at the four
   grid neighbours.
6. Steps 4 and 5 are repeated three times, since the gain depends weakly on V_CE.

## The stack

Each point is one corner (tt, ss_hot, ff_cold, or one of the four crossings below), DAC code
(-15, 0, +15), LO phase (crossing, peak), supply (3.3 V, 3.6 V) and reference (-2, 0, +2 sigma):
252 points. At each point the sizer solves the core's op with the tables and judges:

| term | floor | ceiling |
|---|---|---|
| quad V_CE | the larger of 0.4 V and the isothermal knee at its Ic | 1.5 V |
| input pair V_CE | 0.6 V | 1.5 V |
| tail node | 0.5 V | 1.5 V |
| VB_LO and VB_RF followers | 0.2 V of source headroom and of gate room | |

A point that misses refuses the sizing, with the point and its margin named. The quad's largest
V_BC is printed beside its smallest V_CE.

### Crossings

The locked corners pair ss MOS with wcs passives and HBT at 85 C, and ff with bcs at -40 C. The
design intent adds four crossings that the locked set leaves out. Each has its own tables
(build/tables/DEVICE_NAME.npz, from `make build`) at its MOS process, grades and temperature.
The two mixed pairings take the temperature that moves their transistors the way their models
do, because 85 C lowers VBE and the MOS threshold as ff and hbt bcs do.

| crossing | MOS | res, cap | HBT | temperature |
|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | -40 C |
| ff_hot | ff | bcs | bcs | 85 C |
| fast_active | ff | wcs | bcs | 85 C |
| slow_active | ss | bcs | wcs | -40 C |

A crossing point that misses refuses the sizing like any other, and the printout names it as a
crossing. The analysis note gives the least margins at each crossing. The gain targets stay at
the locked corners. The tail and CMFB figures of the results below cover the crossings too,
since the CMFB must hold the drop there.

### Margins

Least margin of each term for the sizing on main (`lean-bias size mixer`, run of 2026-12-21):

| term | value | limit | margin | point |
|---|---|---|---|---|
| quad V_CE, floor | 0.449 V | 0.400 V | +0.049 V | fast_active, code -15, LO peak, 3.3 V, +2 sigma |
| quad V_CE, ceiling | 1.457 V | 1.500 V | +0.043 V | ss_cold, code -15, LO crossing, 3.6 V, -2 sigma |
| input V_CE, floor | 0.641 V | 0.600 V | +0.041 V | fast_active, code -15, LO crossing, 3.3 V, -2 sigma |
| input V_CE, ceiling | 0.818 V | 1.500 V | +0.682 V | ff_cold, code 0, LO peak, 3.6 V, +2 sigma |
| tail node, floor | 0.545 V | 0.500 V | +0.045 V | slow_active, code -15, LO crossing, 3.3 V, -2 sigma |
| tail node, ceiling | 0.799 V | 1.500 V | +0.701 V | fast_active, code 0, LO peak, 3.6 V, +2 sigma |
| VB_RF follower gate | 0.709 V | 0.200 V | +0.509 V | ss_cold, code -15, LO crossing, 3.3 V, -2 sigma |
| VB_LO follower source | 0.879 V | 0.200 V | +0.679 V | tt, code -15, LO crossing, 3.3 V, +2 sigma |

- The worst margin is +0.041 V, the input pair's floor at code -15, LO crossing, 3.3 V, reference
  -2 sigma. It is the same within 0.5 mV at every corner and crossing, since the input pair's
  V_CE is VB_LO - VB_RF less a VBE difference that tracks. The quad's and the tail's floors end
  within 8 mV of it, as the linear program balances the three on its 10 mV grid.
- The crossings moved VB_LO from 2.37 V to 2.35 V (the analysis note, section "The stack at the
  crossings").
- The quad's largest V_BC is +0.340 V at ss_hot, code -15, LO peak, 3.3 V, reference +2 sigma
  (R19 of the design review had +0.245 V with the first cut's fixed tail and no DAC).
- The isothermal knee stays below 0.4 V at every point, crossings included, so the quad's floor
  is 0.4 V throughout.
- A second simulation of the R3 point (ss_hot, code +15, LO peak, 3.3 V) runs the schematic .op
  with the stack's tail current, the DAC current into OUTP and the 2 x 25 kohm sense pair
  (tests/test_stack.py). Every node agrees within 1.3 mV: OUTN 2.2690 V (stack 2.2691 V), QEP
  1.6977 V (1.6964 V), the tail node 0.6970 V (0.6970 V).

## Results

| figure | value | from |
|---|---|---|
| Nx quad, input pair | 1, 2 | 0.500 mA a unit at 0.6 and 0.3 mA a unit of Nx |
| RL | 902.1 ohm at tt (w 2.0 um, l 6.71 um; kit formula 904.7 ohm) | 0.9 V drop at 2.0 mA |
| RE | 184.1 ohm at tt (w 4.0 um, l 2.57 um; kit formula 184.3 ohm) | 7.5 dB at tt |
| C_load | 25.77 x 25.77 um, 1.000 pF | 1 pF of the design intent |
| VB_LO, VB_RF | 2.35 V, 1.69 V | greatest least stack margin |
| I_u | 18.18 uA (full scale 272.7 uA) | SI 12 % at 2.0 mA |
| tail | 1.754 to 2.576 mA over the stack's points, crossings included; 1.403 mA fixed, ratio 70.1 to 20 uA | 0.8 of the least tail |
| CMFB share of the tail | 0.351 to 1.173 mA | tail less the fixed part |
| VB_LO, VB_RF followers | 25 uA each and 25 uA in each replica; W 56.6 um, L 1 um, VSG 0.790 V at tt | gm/ID 10 /V |
| supply at 3.3 V | 2.769 mA (core 2.569 mA, bias 0.200 mA) | the most over the points, limit 4.5 mA |

The first cut had RE 208 ohm, RL 900 ohm, VB_LO 2.4 V and VB_RF 1.7 V. The sizer keeps RL near
the first cut, since the drop and the tail are the same, and shortens RE for the gain that the
block's loads take.

## Gain, predicted and simulated

The block gain is predicted for the whole rx_mixer, which is not built yet: at code 0 it is
7.502 dB (tt), 7.173 dB (ss_hot) and 7.835 dB (ff_cold), the least over codes in each case.
These figures hold with OUTP and OUTN loaded only by the CMFB sense pair and the dac, which
RL,eff counts, so the next stage must present a high impedance: a resistance R from each output
scales the gain by R / (R + RL,eff).
Its eta is the quad pair's, with the series resistance of the quad from the table (the analysis
note, section "Switching of the quad pair"). That loss, 0.08 dB at tt and 0.12 dB at ss_hot at
0.316 V, shortened RE from 187.0 to 184.1 ohm.

The gilbert_core alone, with the bench's 2.0 mA tail and no block loads, is held against
signoff's core_gain after extraction (parasitics = "rc"):

| corner | predicted, schematic | predicted, extracted wiring | signoff core_gain | difference (extracted) |
|---|---|---|---|---|
| tt | 8.089 dB | 7.853 dB | 7.869 dB | -0.016 dB |
| ss_hot | 7.890 dB | 7.684 dB | 7.659 dB | +0.025 dB |
| ff_cold | 8.308 dB | 8.034 dB | 8.096 dB | -0.062 dB |

Runs: `lean-bias predict gilbert_core --extracted` after `signoff run signoff/rx_mixer.toml` on
the re-sized record, 2026-12-21. `make predict` and `make explain` hold the schematic prediction
within 1 dB and the extracted one within 0.2 dB. `lean-bias explain mixer` also sets the Ic of
every device and the V_CE of every unit beside a schematic .op at each corner. They agree within
0.01 % and 1 mV, because the tables and the .op use the same model, so that comparison checks the
hand solution rather than the model.

The sizer takes the spec's 0.28 dB (the route-graph stand-in) off the block gain for the wires.
The extracted core loses 0.21 to 0.23 dB to them, so the block's prediction should be
conservative by a few hundredths of a dB. The gain bench on the extracted rx_mixer will tell;
until then the pending row todo:sizer:gain_within_1db stays.
