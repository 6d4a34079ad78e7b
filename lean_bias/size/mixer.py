import math
from dataclasses import dataclass, replace

import numpy as np
import yaml
from scipy.optimize import linprog

from .. import sizing
from ..analysis import stack
from ..analysis.dac import unit_current
from ..analysis.mixer import conversion_gain, degenerated_gm, gain_db

GRID_UM = sizing.GRID_UM
BIAS_STEP_V = 0.01
PASSES = 3
L_RANGE_UM = (1.0, 16.0)            # the rppd table

QUAD_UNITS = ["Q3A", "Q3B", "Q4A", "Q4B", "Q5A", "Q5B", "Q6A", "Q6B"]
INPUT_UNITS = ["Q1A", "Q1B", "Q2A", "Q2B"]
NPN_DUMMIES = ["QD1", "QD2", "QD3", "QD4", "QD5", "QD6"]


class SizerError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float

    @property
    def nominal_ohm(self):
        return sizing.rppd_resistance_ohm(self.w_um, self.l_um, 0)


@dataclass
class Sizing:
    spec: object
    tt: str
    i_tail_a: float
    design: stack.Design
    rl: Resistor
    re: Resistor
    cload_um: float
    resistors: dict            # corner or crossing -> (RL, RE) in ohm from the rppd tables
    gains: dict                # corner -> (least block gain in dB, its code)
    levels: list               # every stack point, crossings last
    legs: dict
    lines: list                # printed figures with their equations


def tt_corner(corners):
    hits = [name for name, c in corners.items() if c.process == "tt"]
    if len(hits) != 1:
        raise SizerError("%d locked corners have process tt (need exactly 1)" % len(hits))
    return hits[0]


def nx_for(ic_unit_a, ma_per_nx, available):
    """The smallest Nx whose unit current density stays at or below ma_per_nx."""
    for nx in sorted(available):
        if ic_unit_a <= ma_per_nx * 1e-3 * nx:
            return int(nx)
    raise SizerError("%.3f mA a unit needs Nx above %d at %.2f mA a unit of Nx"
                     % (ic_unit_a * 1e3, max(available), ma_per_nx))


def on_grid(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def rppd_length(devices, corner, w_um, r_ohm):
    """The l on the layout grid at which the rppd table gives r_ohm at w_um."""
    lo, hi = L_RANGE_UM
    if not devices.resistance(corner, w_um, lo) <= r_ohm <= devices.resistance(corner, w_um, hi):
        raise SizerError("%.1f ohm at w %g um is outside l %g..%g um" % (r_ohm, w_um, lo, hi))
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if devices.resistance(corner, w_um, mid) < r_ohm:
            lo = mid
        else:
            hi = mid
    return on_grid(0.5 * (lo + hi))


def cmim_side(c_pf):
    """Side of a square cap_cmim on the grid, from the kit's area and edge capacitance."""
    area, edge = 1.5e-3 * 1e-12, 40e-12 * 1e-6          # F/um^2, F/um
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * c_pf * 1e-12)) / (2 * area)
    # The layout centres each cap on its strap, so the side is kept on twice the grid.
    return round(round(side / (2 * GRID_UM)) * 2 * GRID_UM, 3)


def block_gain(spec, design, corner, code, rl, re, devices):
    """Gain in dB of the core in the block at code, 3.3 V: CMFB tail, sense pair, DAC, wires."""
    point = stack.Point(corner, code, "crossing", spec["supply.vdd_v"], 0)
    lv = stack.level(design, point, rl, re, devices)
    ic_q_unit = lv.i_out_a / 2 / design.units_quad
    beta_q = devices.beta(corner, design.nx_quad, ic_q_unit, lv.vce_quad_min_v)
    alpha_q = _alpha(devices.beta_iso(corner, design.nx_quad, ic_q_unit, lv.vce_quad_min_v))
    ic_in = lv.i_out_a * (1 + 1 / beta_q)
    ic_in_unit = ic_in / design.units_input
    gm_in = design.units_input * devices.gm(corner, design.nx_input, ic_in_unit, lv.vce_input_v)
    alpha_in = _alpha(devices.beta_iso(corner, design.nx_input, ic_in_unit, lv.vce_input_v))
    gm_eff = degenerated_gm(re / alpha_in, 1 / gm_in)
    eta = devices.pair_efficiency(corner, design.nx_quad, design.units_quad, lv.i_out_a,
                                  lv.vce_quad_min_v, design.lo_peak_v)
    loads = []
    for v_out, steered in ((lv.v_outp_v, code > 0), (lv.v_outn_v, code < 0)):
        conductance = 1 / rl + 1 / design.sense_ohm
        if steered:
            vsd = spec["supply.vdd_v"] - v_out
            conductance += lv.i_dac_a * devices.gds_id(corner, spec["dac.unit_gm_id"],
                                                       spec["dac.unit_l_um"], vsd)
        loads.append(1 / conductance)
    g = conversion_gain(eta, gm_eff, sum(loads) / 2, alpha_q)
    return gain_db(g) - spec["wiring.wire_r_loss_db"]


def _alpha(beta):
    return beta / (beta + 1)


def gain_codes(spec):
    return (0, spec["dac.codes"], -spec["dac.codes"])


def least_gains(spec, design, resistors, devices):
    """corner -> (least gain over codes, its code); the first of equal codes."""
    out = {}
    for corner, (rl, re) in resistors.items():
        best = None
        for code in gain_codes(spec):
            value = block_gain(spec, design, corner, code, rl, re, devices)
            if best is None or value < best[0]:
                best = (value, code)
        out[corner] = best
    return out


def gains_met(spec, gains, tt):
    floor = spec.gain_min_db + spec["gain.over_limit_db"]
    return gains[tt][0] >= spec["gain.target_tt_db"] and all(g >= floor for g, _ in gains.values())


def solve_re(spec, design, rl, devices, tt, w_um):
    """The longest RE on the grid that still meets the gain targets at every corner."""
    def resistors(l_um):
        return {c: (devices.resistance(c, spec["core.rl_w_um"], rl.l_um),
                    devices.resistance(c, w_um, l_um)) for c in spec.corners}

    def met(steps):
        return gains_met(spec, least_gains(spec, design, resistors(steps * GRID_UM), devices), tt)

    lo, hi = (round(v / GRID_UM) for v in L_RANGE_UM)
    if not met(lo):
        raise SizerError("no RE meets the gain targets: RE at l %g um still misses" % (lo * GRID_UM))
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if met(mid) else (lo, mid)
    return Resistor(w_um, on_grid(lo * GRID_UM))


def solve_bias(design, listed, resistors, devices):
    """VB_LO and VB_RF on a 10 mV grid that make the least stack margin greatest."""
    levels = stack.evaluate(design, listed, resistors, devices)
    rows, const = [], []
    for lv in levels:
        scale = 1 + lv.point.sigmas * design.sigma
        for m in lv.margins:
            b, c = _slopes(m, scale)
            rows.append((-b, -c, 1.0))
            const.append(m.margin_v - b * design.vb_lo_v - c * design.vb_rf_v)
    result = linprog(c=[0, 0, -1], A_ub=np.array(rows), b_ub=np.array(const),
                     bounds=[(1.0, 3.3), (0.8, 3.0), (None, None)], method="highs")
    if result.status != 0:
        raise SizerError("the stack's linear program failed: %s" % result.message)
    x, y = result.x[0], result.x[1]
    best = None
    for vb_lo in (math.floor(x / BIAS_STEP_V), math.ceil(x / BIAS_STEP_V)):
        for vb_rf in (math.floor(y / BIAS_STEP_V), math.ceil(y / BIAS_STEP_V)):
            trial = replace(design, vb_lo_v=round(vb_lo * BIAS_STEP_V, 2),
                            vb_rf_v=round(vb_rf * BIAS_STEP_V, 2))
            margin = stack.worst(stack.evaluate(trial, listed, resistors, devices))[1].margin_v
            if best is None or margin > best[0]:
                best = (margin, trial)
    return best[1]


# d(margin)/d(VB_LO), d(margin)/d(VB_RF) of each margin, VBE held
SLOPES = {
    ("quad V_CE", True): (-1, 0), ("quad V_CE", False): (1, 0),
    ("input V_CE", True): (1, -1), ("input V_CE", False): (-1, 1),
    ("tail node", True): (0, 1), ("tail node", False): (0, -1),
    ("VB_LO follower source headroom", True): (-1, 0), ("VB_LO follower gate", True): (1, 0),
    ("VB_RF follower source headroom", True): (0, -1), ("VB_RF follower gate", True): (0, 1),
}


def _slopes(margin, scale):
    b, c = SLOPES[(margin.what, margin.floor)]
    return b * scale, c * scale


def stack_points(spec):
    codes = (-spec["dac.codes"], 0, spec["dac.codes"])
    vdds = (spec["supply.vdd_v"], spec["supply.stress_vdd_v"])
    n = spec["bias.stack_sigmas"]
    sigmas = (-n, 0, n)
    return (stack.points(list(spec.corners), codes, vdds, sigmas)
            + stack.points(list(spec.crossings), codes, vdds, sigmas, crossing=True))


def size(spec, devices):
    """Size gilbert_core and the figures its bias cells take, at every locked corner; the
    stack holds at the spec's crossings too."""
    tt = tt_corner(spec.corners)
    units = spec["core.units_per_device"]
    if units * 2 != len(INPUT_UNITS) or units * 4 != len(QUAD_UNITS):
        raise SizerError("the layout holds 2 units a device, not %d" % units)
    i_tail = spec["core.tail_ma"] * 1e-3
    available = devices._table("npn13G2", tt).arrays["nx"].tolist()
    nx_quad = nx_for(i_tail / 2 / units, spec["core.quad_ma_per_nx"], available)
    nx_input = nx_for(i_tail / 2 / units, spec["core.input_ma_per_nx"], available)
    unit = unit_current(spec["dac.range_pct"] / 100, i_tail, spec["dac.codes"])

    # RL from the load drop at the tail current of tt, base currents counted
    vdd = spec["supply.vdd_v"]
    drop = spec["core.load_drop_v"]
    ic_q = i_tail / 2
    for _ in range(stack.ITERATIONS):
        beta_q = devices.beta(tt, nx_quad, ic_q / 2 / units, 0.8)
        beta_in = devices.beta(tt, nx_input, ic_q / units, 0.7)
        ic_q = i_tail / 2 * _alpha(beta_in) * _alpha(beta_q)
    rl = Resistor(spec["core.rl_w_um"], rppd_length(devices, tt, spec["core.rl_w_um"], drop / ic_q))

    design = stack.Design(
        vb_lo_v=round(vdd - drop, 2), vb_rf_v=round(vdd - drop - 0.7, 2), load_drop_v=drop,
        unit_a=unit, lo_peak_v=spec["signals.lo_peak_v"],
        sense_ohm=spec["cmfb.sense_kohm"] * 1e3, nx_quad=nx_quad, units_quad=units,
        nx_input=nx_input, units_input=units, sigma=spec["bias.reference_sigma_pct"] / 100,
        follower_l_um=spec["bias.follower_l_um"], follower_gm_id=spec["bias.follower_gm_id"],
        source_gm_id=spec["bias.source_gm_id"])
    listed = stack_points(spec)
    for _ in range(PASSES):
        re = solve_re(spec, design, rl, devices, tt, spec["core.re_w_um"])
        resistors = {c: (devices.resistance(c, rl.w_um, rl.l_um),
                         devices.resistance(c, re.w_um, re.l_um))
                     for c in list(spec.corners) + list(spec.crossings)}
        design = solve_bias(design, listed, resistors, devices)

    gains = least_gains(spec, design, {c: resistors[c] for c in spec.corners}, devices)
    if not gains_met(spec, gains, tt):
        raise SizerError("the gain targets are missed after the bias moved: %s" % gains)
    levels = stack.evaluate(design, listed, resistors, devices)
    stack.check(levels)
    sized = Sizing(spec, tt, i_tail, design, rl, re, cmim_side(spec["core.c_load_pf"]), resistors,
                   gains, levels, {}, [])
    sized.legs = legs(sized, devices)
    sized.lines = report(sized)
    return sized


def legs(sized, devices):
    """Leg currents and mirror ratios that bias_gen, the DAC and the CMFB will provide."""
    spec, d = sized.spec, sized.design
    ref = spec["bias.reference_ua"] * 1e-6
    # The CMFB must hold the stack at the crossings too; the supply is a locked corner's figure.
    locked = [lv for lv in sized.levels if not lv.point.crossing]
    at_vdd = [lv for lv in locked if lv.point.vdd_v == spec["supply.vdd_v"]]
    tails = [lv.i_tail_a for lv in sized.levels]
    fixed = spec["bias.tail_fixed_share"] * min(tails)
    follower = spec["bias.follower_ua"] * 1e-6
    core_supply = max(2 * lv.i_out_a for lv in at_vdd)
    bias_supply = 5 * ref + 4 * follower
    out = {
        "reference_ua": _r(ref * 1e6),
        "tail": {"fixed_ma": _r(fixed * 1e3), "ratio": _r(fixed / ref),
                 "least_ma": _r(min(tails) * 1e3), "most_ma": _r(max(tails) * 1e3),
                 "node_v": _r(_level_at(sized, sized.tt).v_tail_v)},
        "cmfb": {"least_ma": _r((min(tails) - fixed) * 1e3),
                 "most_ma": _r((max(tails) - fixed) * 1e3), "load_drop_v": d.load_drop_v,
                 "sense_kohm": _r(d.sense_ohm / 1e3)},
        "dac": {"unit_ua": _r(d.unit_a * 1e6), "full_scale_ua": _r(spec["dac.codes"] * d.unit_a * 1e6),
                "ratio": _r(d.unit_a / ref), "l_um": spec["dac.unit_l_um"],
                "w_um": _r(d.unit_a / devices.id_w(sized.tt, spec["dac.unit_gm_id"],
                                                   spec["dac.unit_l_um"], 0.9))},
        "supply_ma": {"core": _r(core_supply * 1e3), "bias": _r(bias_supply * 1e3),
                      "total": _r((core_supply + bias_supply) * 1e3)},
    }
    for name, vb in (("vb_lo", d.vb_lo_v), ("vb_rf", d.vb_rf_v)):
        out[name] = {"v": vb, "follower_ua": _r(follower * 1e6),
                     "ratio": _r(2 * follower / ref), "l_um": d.follower_l_um,
                     "w_um": _r(follower / devices.id_w(sized.tt, d.follower_gm_id,
                                                       d.follower_l_um, vb)),
                     "vsg_v": _r(devices.vsg(sized.tt, d.follower_gm_id, d.follower_l_um, vb))}
    return out


def _r(value, digits=4):
    """A figure to `digits` significant digits, for the written records."""
    if value == 0:
        return 0.0
    return float("%.*g" % (digits, value))


def report(sized):
    s, d, spec = sized, sized.design, sized.spec
    tt = s.tt
    rl_tt, re_tt = s.resistors[tt]
    lines = [
        "Nx quad %d: I_tail/2/units = %.3f mA a unit <= %.2f mA x Nx"
        % (d.nx_quad, s.i_tail_a / 2 / d.units_quad * 1e3, spec["core.quad_ma_per_nx"]),
        "Nx input %d: I_tail/2/units = %.3f mA a unit <= %.2f mA x Nx"
        % (d.nx_input, s.i_tail_a / 2 / d.units_input * 1e3, spec["core.input_ma_per_nx"]),
        "RL %.1f ohm at %s (w %g um, l %g um; kit formula %.1f ohm): RL = V_drop / (alpha_in "
        "alpha_q I_tail/2), V_drop %.2f V, I_tail %.2f mA"
        % (rl_tt, tt, s.rl.w_um, s.rl.l_um, s.rl.nominal_ohm, d.load_drop_v, s.i_tail_a * 1e3),
        "RE %.1f ohm at %s (w %g um, l %g um; kit formula %.1f ohm): the longest l with G >= "
        "%.1f dB at %s and >= %.1f dB at every corner; G = eta (2/pi) alpha_q RL,eff / "
        "(RE/alpha_in + dVBE/dIc) - wire loss, RL,eff = RL || R_sense || r_o,DAC, eta of the "
        "quad pair from the table's dVBE/dIc (the RF current divides by the two devices)"
        % (re_tt, tt, s.re.w_um, s.re.l_um, s.re.nominal_ohm, spec["gain.target_tt_db"], tt,
           spec.gain_min_db + spec["gain.over_limit_db"]),
        "VB_LO %.2f V, VB_RF %.2f V: the 10 mV pair with the greatest least stack margin"
        % (d.vb_lo_v, d.vb_rf_v),
        "I_u %.2f uA: I_u = SI I_tail / (%d (1 - SI)), SI %.0f %%"
        % (d.unit_a * 1e6, spec["dac.codes"], spec["dac.range_pct"]),
        "C_load w = l = %.3f um: 1.5 fF/um^2 area + 0.04 fF/um edge = %.3f pF"
        % (s.cload_um, sizing.cmim_capacitance_pf(s.cload_um, s.cload_um)),
    ]
    legs = s.legs
    lines += [
        "tail fixed part %.3f mA = %.2f x the least tail %.3f mA (most %.3f mA); mirror ratio "
        "%.1f to the %.0f uA reference" % (legs["tail"]["fixed_ma"], spec["bias.tail_fixed_share"],
                                           legs["tail"]["least_ma"], legs["tail"]["most_ma"],
                                           legs["tail"]["ratio"], legs["reference_ua"]),
        "CMFB share of the tail %.3f to %.3f mA: tail - fixed part, over every stack point and "
        "crossing"
        % (legs["cmfb"]["least_ma"], legs["cmfb"]["most_ma"]),
        "DAC unit %.2f uA, full scale %.1f uA, ratio %.3f to the reference; sg13_hv_pmos W %.1f "
        "um at L %g um for gm/ID %g /V" % (legs["dac"]["unit_ua"], legs["dac"]["full_scale_ua"],
                                           legs["dac"]["ratio"], legs["dac"]["w_um"],
                                           legs["dac"]["l_um"], spec["dac.unit_gm_id"]),
    ]
    for name in ("vb_lo", "vb_rf"):
        leg = legs[name]
        lines.append("%s follower %.0f uA and as much in its replica (ratio %.2f): sg13_hv_pmos "
                     "W %.1f um, L %g um, VSG %.3f V at %s for gm/ID %g /V"
                     % (name.upper(), leg["follower_ua"], leg["ratio"], leg["w_um"], leg["l_um"],
                        leg["vsg_v"], tt, spec["bias.follower_gm_id"]))
    lines.append("supply %.3f mA at %.1f V = core 2 V_drop / RL + I_DAC, most over the points "
                 "(%.3f mA) + 5 I_ref + 4 I_follower (%.3f mA)"
                 % (legs["supply_ma"]["total"], spec["supply.vdd_v"], legs["supply_ma"]["core"],
                    legs["supply_ma"]["bias"]))
    for corner, (value, code) in s.gains.items():
        rl, re = s.resistors[corner]
        lines.append("block gain %s: %.3f dB (least at code %+d; RL %.1f ohm, RE %.1f ohm, "
                     "tail %.3f mA at code 0)" % (corner, value, code, rl, re,
                                                  _tail_at(s, corner) * 1e3))
    return lines


def _tail_at(sized, corner):
    return _level_at(sized, corner).i_tail_a


def _level_at(sized, corner):
    """The stack level at a corner, code 0, LO crossing, the nominal supply and reference."""
    for lv in sized.levels:
        p = lv.point
        if (p.corner, p.code, p.lo, p.sigmas) == (corner, 0, "crossing", 0) \
                and p.vdd_v == sized.spec["supply.vdd_v"]:
            return lv
    raise SizerError("no code 0 point at %s" % corner)


def record_data(sized):
    s, d = sized, sized.design
    rl, re = s.rl, s.re
    return {
        "cell": "gilbert_core",
        "kit": sizing.KIT,
        "bias": {"vdd_v": s.spec["supply.vdd_v"], "i_tail_ma": s.i_tail_a * 1e3,
                 "vb_lo_v": d.vb_lo_v, "vb_rf_v": d.vb_rf_v,
                 "lo_peak_v": s.spec["signals.lo_peak_v"]},
        "targets": {"rl_ohm": round(rl.nominal_ohm, 1), "re_ohm": round(re.nominal_ohm, 1),
                    "c_load_pf": s.spec["core.c_load_pf"]},
        "devices": {
            "quad": {"model": "npn13G2", "Nx": d.nx_quad, "instances": QUAD_UNITS},
            "input": {"model": "npn13G2", "Nx": d.nx_input, "instances": INPUT_UNITS},
            "npn_dummy": {"model": "npn13G2", "Nx": d.nx_quad, "instances": NPN_DUMMIES},
            "rl": _rppd(rl, "rl_ohm", ["RL1", "RL2"]),
            "rl_dummy": _rppd(rl, None, ["RDL1", "RDL2"]),
            "re": _rppd(re, "re_ohm", ["RE1", "RE2"]),
            "re_dummy": _rppd(re, None, ["RDE1", "RDE2"]),
            "cload": {"model": "cap_cmim", "w_um": s.cload_um, "l_um": s.cload_um,
                      "target": "c_load_pf", "instances": ["C1", "C2"]},
        },
    }


def _rppd(res, target, names):
    out = {"model": "rppd", "w_um": res.w_um, "l_um": res.l_um, "b": 0}
    if target:
        out["target"] = target
    out["instances"] = names
    return out


def bench_params(sized):
    """The .param values of the bias of every bench deck of gilbert_core."""
    d, spec = sized.design, sized.spec
    return {"vb_lo": repr(float(d.vb_lo_v)), "vb_rf": repr(float(d.vb_rf_v)),
            "i_tail": repr(float(spec["core.tail_ma"])) + "m",
            "a_lo": repr(float(spec["signals.lo_peak_v"]))}


def provenance(spec_path):
    return "# Written by `lean-bias size mixer --spec %s`; change the spec, not this file.\n" % spec_path


def record_text(sized, spec_path):
    body = yaml.safe_dump(record_data(sized), sort_keys=False, default_flow_style=None, width=100)
    return provenance(spec_path) + body


def legs_text(sized, spec_path):
    body = yaml.safe_dump({"cell": "rx_mixer", "legs": sized.legs}, sort_keys=False, width=100)
    return provenance(spec_path) + body
