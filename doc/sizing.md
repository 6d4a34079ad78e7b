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
   108 points (below), found by a linear program on the margins and checked exactly at the four
   grid neighbours.
6. Steps 4 and 5 are repeated three times, since the gain depends weakly on V_CE.

## The stack

Each point is one corner (tt, ss_hot, ff_cold), DAC code (-15, 0, +15), LO phase (crossing,
peak), supply (3.3 V, 3.6 V) and reference (-2, 0, +2 sigma): 108 points. At each point the
sizer solves the core's op with the tables and judges:

| term | floor | ceiling |
|---|---|---|
| quad V_CE | the larger of 0.4 V and the isothermal knee at its Ic | 1.5 V |
| input pair V_CE | 0.6 V | 1.5 V |
| tail node | 0.5 V | 1.5 V |
| VB_LO and VB_RF followers | 0.2 V of source headroom and of gate room | |

A point that misses refuses the sizing, with the point and its margin named. The quad's largest
V_BC is printed beside its smallest V_CE.

Least margin of each term for the sizing on main (`lean-bias size mixer`, run of 2026-12-21):

| term | value | limit | margin | point |
|---|---|---|---|---|
| quad V_CE, floor | 0.453 V | 0.400 V | +0.053 V | ss_hot, code -15, LO peak, 3.3 V, +2 sigma |
| quad V_CE, ceiling | 1.406 V | 1.500 V | +0.094 V | ff_cold, code -15, LO crossing, 3.6 V, -2 sigma |
| input V_CE, floor | 0.660 V | 0.600 V | +0.060 V | ss_hot, code -15, LO crossing, 3.3 V, -2 sigma |
| input V_CE, ceiling | 0.838 V | 1.500 V | +0.662 V | ff_cold, code 0, LO peak, 3.6 V, +2 sigma |
| tail node, floor | 0.558 V | 0.500 V | +0.058 V | ff_cold, code -15, LO crossing, 3.3 V, -2 sigma |
| tail node, ceiling | 0.775 V | 1.500 V | +0.725 V | ss_hot, code 0, LO peak, 3.3 V, +2 sigma |
| VB_RF follower gate | 0.813 V | 0.200 V | +0.613 V | ff_cold, code -15, LO crossing, 3.3 V, -2 sigma |
| VB_LO follower source | 0.859 V | 0.200 V | +0.659 V | tt, code -15, LO crossing, 3.3 V, +2 sigma |

- The worst margin is +0.053 V, the quad's floor at ss_hot, code -15, LO peak, 3.3 V, reference
  +2 sigma. The three floors end within 7 mV of each other, as the linear program balances them.
- The quad's largest V_BC is +0.361 V at the same point (R19 of the design review had +0.245 V
  with the first cut's fixed tail and no DAC).
- The isothermal knee stays below 0.4 V at every point, so the quad's floor is 0.4 V throughout.
- A second simulation of the R3 point (ss_hot, code +15, LO peak, 3.3 V) runs the schematic .op
  with the stack's tail current, the DAC current into OUTP and the 2 x 25 kohm sense pair
  (tests/test_stack.py). Every node agrees within 1.3 mV: OUTN 2.2690 V (stack 2.2691 V), QEP
  1.7176 V (1.7163 V), the tail node 0.6971 V (0.6971 V).

## Results

| figure | value | from |
|---|---|---|
| Nx quad, input pair | 1, 2 | 0.500 mA a unit at 0.6 and 0.3 mA a unit of Nx |
| RL | 902.1 ohm at tt (w 2.0 um, l 6.71 um; kit formula 904.7 ohm) | 0.9 V drop at 2.0 mA |
| RE | 187.0 ohm at tt (w 4.0 um, l 2.615 um; kit formula 187.2 ohm) | 7.5 dB at tt |
| C_load | 25.77 x 25.77 um, 1.000 pF | 1 pF of the design intent |
| VB_LO, VB_RF | 2.37 V, 1.69 V | greatest least stack margin |
| I_u | 18.18 uA (full scale 272.7 uA) | SI 12 % at 2.0 mA |
| tail | 1.762 to 2.571 mA over the stack points; 1.409 mA fixed, ratio 70.5 to 20 uA | 0.8 of the least tail |
| CMFB share of the tail | 0.352 to 1.162 mA | tail less the fixed part |
| VB_LO, VB_RF followers | 25 uA each and 25 uA in each replica; W 56.6 um, L 1 um, VSG 0.790 V at tt | gm/ID 10 /V |
| supply at 3.3 V | 2.769 mA (core 2.569 mA, bias 0.200 mA) | the most over the points, limit 4.5 mA |

The first cut had RE 208 ohm, RL 900 ohm, VB_LO 2.4 V and VB_RF 1.7 V. The sizer keeps RL near
the first cut, since the drop and the tail are the same, and shortens RE for the gain that the
block's loads take.

## Gain, predicted and simulated

The block gain is predicted for the whole rx_mixer, which is not built yet: at code 0 it is
7.504 dB (tt), 7.219 dB (ss_hot) and 7.796 dB (ff_cold), the least over codes in each case. The
gilbert_core alone, with the bench's 2.0 mA tail and no block loads, can be held against
signoff's core_gain after extraction (parasitics = "rc"):

| corner | predicted (core alone) | signoff core_gain | difference |
|---|---|---|---|
| tt | 8.091 dB | 7.752 dB | +0.340 dB |
| ss_hot | 7.951 dB | 7.544 dB | +0.407 dB |
| ff_cold | 8.262 dB | 7.975 dB | +0.286 dB |

Runs: `make predict` and `make explain` after `signoff run signoff/rx_mixer.toml`, the
clean-clone CI run of the sizer's landing (2026-12-21), before the P/N routes were mirrored.
The mirrored routes move core_gain by under 0.01 dB (the cell report). Each is within the 1 dB tolerance. `lean-bias explain mixer` also
sets the Ic of every device and the V_CE of every unit beside a schematic .op at each corner.
They agree within 0.01 % and 1 mV, because the tables and the .op use the same model, so that
comparison checks the hand solution rather than the model.

The prediction runs 0.29 to 0.41 dB above the extracted core. If the block's prediction is high
by the same amount, the extracted rx_mixer would give about 6.8 dB at ss_hot: above the 6 dB
limit and below the 7.0 dB target. The gain bench on the extracted rx_mixer will tell; until
then the pending row todo:sizer:gain_within_1db stays.
