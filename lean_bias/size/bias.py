import math
import os
import re
from dataclasses import dataclass, field, replace

import yaml
from scipy.optimize import brentq

from .. import kit, sizing
from ..analysis import stack
from ..analysis.dac import unit_current
from ..analysis.startup import charge_time_s, run_length_s
from ..analysis.switching import BOLTZMANN, CHARGE, ZERO_CELSIUS
from .mixer import stack_points

LEGS = ("tail", "dac", "cmfb")
FOLLOWERS = ("vb_lo", "vb_rf")
GRID_UM = sizing.GRID_UM
FINGER_MAX_UM = 10.0
SEGMENT_MAX_UM = 40.0       # longest straight rppd segment; longer ones get bends
RPPD_PROBE = (0.5, 16.0)    # w, l of the rppd table point that scales the kit formula
CAP_SIDE_UM = 70.0          # one filter cap_cmim
POLE_LIMIT_HZ = {"tt": 80e3, "ff": 100e3}
ITERATIONS = 30
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
SWITCH_W_UM = {NMOS: 2.0, PMOS: 4.0}    # start-up switches across the filter resistors
SWITCH_L_UM = 0.5
TIMER_COPY = (0.5, 4.0)     # w, l of the timer's copy of PG
TIMER_CAP_L_UM = 10.0

LEG_KEYS = {
    "tail": ("fixed_ma", "ratio", "least_ma", "most_ma", "node_v"),
    "dac": ("unit_ua", "full_scale_ua", "ratio", "l_um", "w_um"),
    "cmfb": ("least_ma", "most_ma", "load_drop_v", "sense_kohm"),
    "vb_lo": ("v", "follower_ua", "ratio", "l_um", "w_um", "vsg_v"),
    "vb_rf": ("v", "follower_ua", "ratio", "l_um", "w_um", "vsg_v"),
}
PINS = ("VDD", "VSS", "TAIL", "DACG", "CMREF", "CMI", "VBLO", "VBRF")


class BiasError(ValueError):
    pass


# INPUTS

def read_legs(path):
    """The legs of sizing/legs.yaml, each key checked; BiasError on a missing or garbled one."""
    try:
        with open(path, encoding="utf-8") as fh:
            data = yaml.safe_load(fh)
    except FileNotFoundError:
        raise BiasError("%s: no such file; run `lean-bias size mixer`" % path) from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as exc:
        raise BiasError("%s: garbled: %s" % (path, " ".join(str(exc).split()))) from None
    if not isinstance(data, dict) or not isinstance(data.get("legs"), dict):
        raise BiasError("%s: garbled: no legs mapping" % path)
    legs = data["legs"]
    out = {"reference_ua": _number(path, "legs.reference_ua", legs.get("reference_ua"))}
    for leg, keys in LEG_KEYS.items():
        entry = legs.get(leg)
        if not isinstance(entry, dict):
            raise BiasError("%s: legs.%s: missing" % (path, leg))
        out[leg] = {key: _number(path, "legs.%s.%s" % (leg, key), entry.get(key)) for key in keys}
    return out


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BiasError("%s: %s: %r is not a number" % (path, key, value))
    return float(value)


def parse_legs(text):
    """"tail,dac,cmfb" -> those legs in the order of LEGS; an unknown or empty list fails."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in LEGS]
    if unknown or not names:
        raise BiasError("--legs: %s is not one of %s" % (", ".join(unknown) or "nothing",
                                                         ", ".join(LEGS)))
    return tuple(leg for leg in LEGS if leg in names)


def parse_hz(text):
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*(k|M|)Hz\s*", text)
    if not m or float(m.group(1)) <= 0:
        raise BiasError("--ripple: %r is not a frequency such as 1MHz" % text)
    return float(m.group(1)) * {"k": 1e3, "M": 1e6, "": 1.0}[m.group(2)]


def cap_factor(grade):
    """cap_cmim area capacitance at a grade over typ, from the kit's cornerCAP.lib."""
    path = os.path.join(kit.models_dir(), "cornerCAP.lib")
    with open(path, encoding="latin-1") as fh:
        text = fh.read()
    values = {}
    for name in (grade, "typ"):
        m = re.search(r"(?ims)^\.LIB\s+cap_%s\s*$.*?^\.param\s+cap_carea\s*=\s*(\S+)" % name,
                      text)
        if not m:
            raise BiasError("%s has no cap_carea in section cap_%s" % (path, name))
        try:
            values[name] = math.prod(float(part) for part in m.group(1).split("*"))
        except ValueError:
            raise BiasError("%s: cap_carea = %r is not a product of numbers"
                            % (path, m.group(1))) from None
    return values[grade] / values["typ"]


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


# DEVICES

@dataclass
class Device:
    name: str
    model: str
    nodes: tuple               # symbol pin order: MOS d g s b; npn c b e s; rppd p m body; cap
    size: dict


def fingers(w_um):
    """(total width on the grid, fingers) of a MOS, fingers at most 10 um."""
    ng = max(1, math.ceil(w_um / FINGER_MAX_UM - 1e-9))
    per = max(sizing.MOS_W_MIN_UM, round(w_um / ng / GRID_UM) * GRID_UM)
    return round(per * ng, 3), ng


def rppd_size(ohm, w_um):
    """{w_um, l_um, b, count} of a chain of `count` equal straight rppd (b = 0) of `ohm` in all,
    each at most 40 um long. Straight, because the kit's LVS deck reads a bent rppd's length
    its own way and then fails its property check."""
    if ohm <= sizing.rppd_resistance_ohm(w_um, sizing.RPPD_L_MIN_UM, 0):
        raise BiasError("%.0f ohm is below the shortest rppd at w %g um" % (ohm, w_um))
    for count in range(1, 400):
        lo, hi = sizing.RPPD_L_MIN_UM, 1e4
        for _ in range(80):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if count * sizing.rppd_resistance_ohm(w_um, mid, 0) < ohm \
                else (lo, mid)
        l_um = round(round(0.5 * (lo + hi) / GRID_UM) * GRID_UM, 3)
        if l_um <= SEGMENT_MAX_UM:
            return {"w_um": w_um, "l_um": l_um, "b": 0, "count": count}
    raise BiasError("%.0f ohm needs over 400 segments at w %g um" % (ohm, w_um))


def rppd_ohm(size):
    return size["count"] * sizing.rppd_resistance_ohm(size["w_um"], size["l_um"], size["b"])


def chain(name, first, last, size, body="VSS"):
    """The rppd devices of a chain from `first` to `last`, named NAME or NAME_1.. NAME_n, their
    bulk on `body` (VDD for a chain on an NWell tied to VDD)."""
    count = size["count"]
    one = {key: size[key] for key in ("w_um", "l_um", "b")}
    if count == 1:
        return [Device(name, "rppd", (first, last, body), one)]
    nodes = [first] + ["%s_%d" % (name, k) for k in range(1, count)] + [last]
    return [Device("%s_%d" % (name, k + 1), "rppd", (nodes[k], nodes[k + 1], body), dict(one))
            for k in range(count)]


def mos(name, model, d, g, s, b, w_um, l_um):
    w, ng = fingers(w_um)
    return Device(name, model, (d, g, s, b), {"w_um": w, "l_um": l_um, "ng": ng})


# OPERATING POINTS

class Look:
    """MOS figures from the tables at a locked corner or a crossing."""

    def __init__(self, devices):
        self.devices = devices
        self._vgs = {}

    def _vds(self, vds):
        return min(max(vds, 0.05), 3.3)

    def current(self, model, corner, vgs, vds, size):
        table = self.devices.table(model, corner)
        return table.at("id_w", size["l_um"], self._vds(vds), vgs) * size["w_um"]

    def vgs(self, model, corner, id_a, size, vds=None):
        """|VGS| that carries id_a; a diode (VDS = VGS) when vds is None."""
        key = (model, corner, round(id_a, 15), size["w_um"], size["l_um"],
               None if vds is None else round(vds, 9))
        if key not in self._vgs:
            self._vgs[key] = self._vgs_of(model, corner, id_a, size, vds)
        return self._vgs[key]

    def _vgs_of(self, model, corner, id_a, size, vds):
        table = self.devices.table(model, corner)
        density = id_a / size["w_um"]
        if vds is not None:
            return table.vgs_for("id_w", density, size["l_um"], self._vds(vds))
        vgs = 1.0
        for _ in range(6):
            vgs = table.vgs_for("id_w", density, size["l_um"], self._vds(vgs))
        return vgs

    def figure(self, name, model, corner, vgs, vds, size):
        return self.devices.table(model, corner).at(name, size["l_um"], self._vds(vds), vgs)


def width_for(devices, model, corner, id_a, gm_id, l_um, vds):
    table = devices.table(model, corner)
    vgs = table.vgs_for("gm_id", gm_id, l_um, vds)
    return id_a / table.at("id_w", l_um, vds, vgs)


def gate_capacitance_f(size, model):
    """2/3 Cox W L of a MOS in saturation, Cox from the kit's toxo of the HV devices."""
    return 2.0 / 3.0 * oxide_capacitance_f_um2(model) * size["w_um"] * size["l_um"]


def oxide_capacitance_f_um2(model):
    path = os.path.join(kit.models_dir(), "sg13g2_moshv_parm.lib")
    with open(path, encoding="latin-1") as fh:
        text = fh.read()
    m = re.search(r"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_hv_%s_toxo'" % model[-4:], text)
    if not m:
        raise BiasError("%s has no toxo of %s" % (path, model))
    return 3.9 * 8.854e-12 / float(m.group(1)) * 1e-12


def overlap_capacitance_f_um(model):
    """Gate overlap and fringe capacitance a um of width of an HV MOS: lov Cox + cfrw, from
    the kit's parameters at pre_layout = 1 and one finger."""
    path = os.path.join(kit.models_dir(), "sg13g2_moshv_parm.lib")
    with open(path, encoding="latin-1") as fh:
        text = fh.read()
    start = text.find("sg13g2_hv_%s" % model[-4:])
    lov = re.search(r"\blov\s*=\s*'([0-9.eE+-]+)", text[start:])
    cfrw = re.search(r"\bcfrw\s*=\s*'pre_layout \* ([0-9.eE+-]+)/ng'", text[start:])
    if not lov or not cfrw:
        raise BiasError("%s: no lov or cfrw of %s" % (path, model))
    return float(lov.group(1)) * 1e6 * oxide_capacitance_f_um2(model) + float(cfrw.group(1)) * 1e-6


def vdsat(gm_id):
    return 2.0 / gm_id


# SIZING

@dataclass
class Leg:
    name: str
    output: str                # pin
    kind: str                  # "current" or "voltage"
    values: dict = field(default_factory=dict)      # corner -> A or V
    pole_hz: dict = field(default_factory=dict)
    transfer: float = 0.0      # at the ripple frequency, tt: A/V or V/V
    transfer_open: float = 0.0  # the same with its filter cap cut
    source_ripple: float = 0.0  # dac: the diode's VSG ripple a volt of VDD, before the filter
    gate_pf: float = 0.0       # gate capacitance on the filtered line, counted in the pole
    line: str = ""             # the filtered line, joined to its node by the start-up switch
    line_v: dict = field(default_factory=dict)      # corner -> the line's distance from its rail
    filter_ohm: float = 0.0
    filter_pf: float = 0.0
    caps: int = 1
    rail: str = "VSS"          # the filter cap's bottom plate

    @property
    def unit(self):
        return "A/V" if self.kind == "current" else "V/V"


@dataclass
class BiasSizing:
    spec: object
    asked: tuple
    ripple_hz: float
    tt: str
    reference: dict            # corner -> (total, PTAT part, VBE part) in A
    slope_v_k: float
    r1_ohm: float
    r2_ohm: float
    devices: list
    legs: dict
    supply_a: dict             # corner -> bias_gen supply, legs' outputs left out
    margins: list              # (corner, what, value, limit, floor)
    lines: list
    cascode: object = None
    pg_filter: object = None   # the followers' source feeds' own filter, not a leg
    startup: dict = field(default_factory=dict)


class Cascode:
    """The PMOS cascodes of the copies of PG and their gate line PC: an rppd from PC to VSS feeds
    the diode MPB from VDD, so PC sits one VSG_b under VDD and follows it. Every cascode runs at
    the unit's density, so each copy's VSD is VSG_b less the cascode's VSG at any corner."""

    def __init__(self, spec, devices, look, tt, unit, bias, r_size, vdd):
        self.spec, self.devices, self.look, self.tt = spec, devices, look, tt
        self.unit, self.bias, self.r_size, self.vdd = unit, bias, r_size, vdd
        self.parts = [Device("MPB", PMOS, ("PC", "PC", "VDD", "VDD"), dict(bias)),
                      *chain("RPC", "PC", "VSS", r_size, "VDD")]

    @classmethod
    def sized(cls, spec, devices, look, tt, i_ref, vdd):
        g = spec.group("bias_gen")
        l_c, l_b = g["cascode_l_um"], g["mirror_l_um"]
        unit = mos("", PMOS, "", "", "", "",
                   width_for(devices, PMOS, tt, i_ref, g["cascode_gm_id"], l_c, 1.0), l_c).size
        vsg_b = look.vgs(PMOS, tt, i_ref, unit, vds=1.0) + g["copy_vsd_v"]
        i_b = g["cascode_bias_ua"] * 1e-6
        table = devices.table(PMOS, tt)
        bias = mos("", PMOS, "", "", "", "", i_b / table.at("id_w", l_b, vsg_b, vsg_b), l_b).size
        r_size = rppd_size((vdd - look.vgs(PMOS, tt, i_b, bias)) / i_b,
                           g["resistor_w_um"])
        return cls(spec, devices, look, tt, unit, bias, r_size, vdd)

    def gate(self, corner, vdd=None):
        """(VSG_b, current) of MPB at a corner: its current is (VDD - VSG_b) over the rppd."""
        vdd = self.vdd if vdd is None else vdd
        r = rppd_ohm(self.r_size) * rppd_scale(self.devices, corner, self.tt)
        i_b = self.spec.group("bias_gen")["cascode_bias_ua"] * 1e-6
        for _ in range(8):
            vsg = self.look.vgs(PMOS, corner, i_b, self.bias)
            i_b = (vdd - vsg) / r
        return vsg, i_b

    def copy_vsd(self, corner, i_unit, vdd=None):
        """VSD of a copy under its cascode at a corner, the unit carrying i_unit."""
        return self.gate(corner, vdd)[0] - self.look.vgs(PMOS, corner, i_unit, self.unit,
                                                          vds=0.6)

    def vsd(self, corner, i_unit, drain_v, vdd=None):
        """VSD of a cascode whose drain sits at drain_v."""
        vdd = self.vdd if vdd is None else vdd
        return vdd - self.copy_vsd(corner, i_unit, vdd) - drain_v

    def size_for(self, ratio):
        size = dict(self.unit)
        size["w_um"], size["ng"] = fingers(self.unit["w_um"] * ratio)
        return size


def size(spec, legs_file, devices, asked=LEGS, ripple_hz=1e6):
    """Size bias_gen: the reference, the legs asked for and the two followers."""
    corners = list(spec.corners) + list(spec.crossings)
    tt = next(n for n, c in spec.corners.items() if c.process == "tt")
    look = Look(devices)
    g = spec.group("bias_gen")
    i_ref = legs_file["reference_ua"] * 1e-6
    vdd = spec["supply.vdd_v"]

    # reference: R2/R1 from the VBE slope, R1 from the current
    ratio = int(g["reference_ratio"])
    slope = vbe_slope(spec, devices, i_ref / 2)
    rho = -slope / (BOLTZMANN / CHARGE * math.log(ratio))
    vt = thermal_voltage(spec.corners[tt].temp_c)
    v_be, r1 = 0.75, 1.0
    for _ in range(ITERATIONS):
        r1 = (vt * math.log(ratio) + v_be / rho) / i_ref
        v_be = vbe(devices, tt, vt * math.log(ratio) / r1)
    r1_size = rppd_size(r1, g["resistor_w_um"])
    r2_size = rppd_size(rho * r1, g["resistor_w_um"])
    r1, r2 = rppd_ohm(r1_size), rppd_ohm(r2_size)

    # reference mirror, matched NMOS pair and start-up
    l_m, gm_m = g["mirror_l_um"], g["mirror_gm_id"]
    unit_p = mos("MP1", PMOS, "PG", "PG", "VDD", "VDD",
                 width_for(devices, PMOS, tt, i_ref, gm_m, l_m, 1.0), l_m).size
    unit_n = mos("MN1", NMOS, "NG", "NG", "A", "VSS",
                 width_for(devices, NMOS, tt, i_ref, gm_m, l_m, 1.0), l_m).size
    cascode = Cascode.sized(spec, devices, look, tt, i_ref, vdd)

    # R1 and R2 set again for the reference current at tt with the mirror and pair errors
    for _ in range(3):
        got = reference_at(devices, look, tt, tt, ratio, r1, r2, unit_p, unit_n, vdd,
                           cascode)[0]
        r1_size = rppd_size(r1 * got / i_ref, g["resistor_w_um"])
        r2_size = rppd_size(r2 * got / i_ref, g["resistor_w_um"])
        r1, r2 = rppd_ohm(r1_size), rppd_ohm(r2_size)
    reference = {c: reference_at(devices, look, c, tt, ratio, r1, r2, unit_p, unit_n, vdd,
                                 cascode) for c in corners}
    step = 0.01
    higher = reference_at(devices, look, tt, tt, ratio, r1, r2, unit_p, unit_n, vdd + step,
                          cascode)
    sensitivity = (higher[0] - reference[tt][0]) / step / reference[tt][0]

    # PG holds its VSG through MP1's 1/gm. The copies' drains sit under cascodes whose gate
    # follows VDD, so only the NMOS whose drain is PG (MN2, MS1) pull it through their
    # gate-drain overlap towards VSS-referenced gates; at the ripple frequency that adds a
    # quadrature part to every copy's current.
    startup_n = mos("MS1", NMOS, "PG", "SU", "VSS", "VSS", 2.0, 1.0)
    c_gd = (unit_n["w_um"] + startup_n.size["w_um"]) * overlap_capacitance_f_um(NMOS)
    sensitivity = complex(sensitivity, 2 * math.pi * ripple_hz * c_gd / reference[tt][0])
    parts = [Device("MP1", PMOS, ("MP1K", "PG", "VDD", "VDD"), dict(unit_p)),
             Device("MP1C", PMOS, ("PG", "PC", "MP1K", "MP1K"), dict(cascode.unit)),
             Device("MP2", PMOS, ("MP2K", "PG", "VDD", "VDD"), dict(unit_p)),
             Device("MP2C", PMOS, ("NG", "PC", "MP2K", "MP2K"), dict(cascode.unit)),
             Device("MN1", NMOS, ("NG", "NG", "A", "VSS"), dict(unit_n)),
             Device("MN2", NMOS, ("PG", "NG", "B", "VSS"), dict(unit_n)),
             Device("Q1", "npn13G2", ("A", "A", "VSS", "VSS"), {"Nx": 1}),
             *chain("R1", "B", "C", r1_size), *chain("R2A", "A", "VSS", r2_size),
             *chain("R2B", "B", "VSS", r2_size)]
    parts += [Device("Q2" + "ABCDEFGH"[k], "npn13G2", ("C", "C", "VSS", "VSS"), {"Nx": 1})
              for k in range(ratio)]
    # the layout's 3 x 3 square of the 8 around the 1 ends each row with a dummy, and the last
    # row with QS, which copies Q1's current
    parts += [Device("QD%d" % (k + 1), "npn13G2", ("VSS", "VSS", "VSS", "VSS"), {"Nx": 1})
              for k in range(5)]
    parts += [startup_n,
              mos("MS2", PMOS, "SU", "VSS", "VDD", "VDD", g["startup_w_um"], g["startup_l_um"]),
              mos("MS3", NMOS, "SU", "NG", "QSC", "VSS", 4.0, 1.0),
              Device("QS", "npn13G2", ("QSC", "A", "VSS", "VSS"), {"Nx": 1})]
    parts += cascode.parts

    ctx = Context(spec, legs_file, devices, look, corners, tt, reference, unit_p, ripple_hz,
                  parts, [], sensitivity, cascode)
    legs = {}
    for name in asked + FOLLOWERS:
        legs[name] = LEG_BUILDERS[name](ctx)

    # the followers' source feeds take PG through a filter of their own, to VDD
    feeds = [(d.size, PMOS) for d in parts if d.nodes[1] == "PGF"]
    pg_filter = Leg("pg", "PGF", "voltage")
    ctx.filter(pg_filter, "PG", "PGF", "VDD", gates=feeds, both=True)
    pg_filter.line_v = {c: ctx.vsg_ref(c) for c in corners}
    parts += startup_control(spec)

    supply = {}
    for c in corners:
        supply[c] = 2 * reference[c][0] + sum(ctx.copies[c]) + cascode.gate(c)[1]
    sized = BiasSizing(spec, asked, ripple_hz, tt, reference, slope, r1, r2, parts, legs,
                       supply, ctx.margins, [], cascode, pg_filter)
    reference_margins(sized, ctx, vdd)
    sized.startup = startup_figures(sized)
    sized.lines = report(sized)
    check(sized)
    return sized


@dataclass
class Context:
    spec: object
    legs_file: dict
    devices: object
    look: Look
    corners: list
    tt: str
    reference: dict
    unit_p: dict
    ripple_hz: float
    parts: list
    margins: list
    sensitivity: complex = 0j  # PG's current ripple over the current a volt of VDD, tt
    cascode: object = None
    copies: dict = field(default_factory=dict)   # corner -> PMOS copy currents

    def __post_init__(self):
        self.copies = {c: [] for c in self.corners}

    @property
    def g(self):
        return self.spec.group("bias_gen")

    def copy_vsd(self, corner):
        return self.cascode.copy_vsd(corner, self.reference[corner][0])

    def vsg_ref(self, corner):
        return self.look.vgs(PMOS, corner, self.reference[corner][0], self.unit_p,
                             vds=self.copy_vsd(corner))

    def copy(self, name, drain, ratio, drain_v, gate="PG"):
        """A PMOS copy of PG (or of its filtered PGF) under a cascode from PC; corner -> its
        current with the cascode's drain at drain_v(corner)."""
        size = dict(self.unit_p)
        size["w_um"], size["ng"] = fingers(self.unit_p["w_um"] * ratio)
        c_size = self.cascode.size_for(ratio)
        inner = name + "K"
        self.parts += [Device(name, PMOS, (inner, gate, "VDD", "VDD"), size),
                       Device(name + "C", PMOS, (drain, "PC", inner, inner), c_size)]
        out = {}
        for c in self.corners:
            vsg, vsd = self.vsg_ref(c), self.copy_vsd(c)
            self.floor(c, "%s VSD" % name, vsd, vdsat(self.look.figure("gm_id", PMOS, c, vsg, vsd,
                                                                     size)))
            out[c] = self.look.current(PMOS, c, vsg, vsd, size)
            self.copies[c].append(out[c])
            vsd_c = self.cascode.vsd(c, self.reference[c][0], drain_v(c))
            vsg_c = self.look.vgs(PMOS, c, out[c], c_size, vds=vsd_c)
            self.floor(c, "%sC VSD" % name, vsd_c,
                       vdsat(self.look.figure("gm_id", PMOS, c, vsg_c, vsd_c, c_size)))
        return out, size

    def copy_gds_id(self, drain_v):
        """Output conductance over current of a cascoded unit copy at tt, drain at drain_v:
        the copy's gds/ID times the cascode's gds/gm."""
        tt = self.tt
        i_unit = self.reference[tt][0]
        vsd_c = self.cascode.vsd(tt, i_unit, drain_v)
        vsg_c = self.look.vgs(PMOS, tt, i_unit, self.cascode.unit, vds=vsd_c)
        gain = (self.look.figure("gds_id", PMOS, tt, vsg_c, vsd_c, self.cascode.unit)
                / self.look.figure("gm_id", PMOS, tt, vsg_c, vsd_c, self.cascode.unit))
        return self.look.figure("gds_id", PMOS, tt, self.vsg_ref(tt), self.copy_vsd(tt),
                                self.unit_p) * gain

    def fed_diode(self, copy_name, node, gm_id=None):
        """An NMOS diode at `node` sized for the reference current at tt, fed by its own PMOS
        copy of PG; (diode size, corner -> feed current)."""
        g, i_ref = self.g, self.legs_file["reference_ua"] * 1e-6
        diode = mos("", NMOS, node, node, "VSS", "VSS",
                    width_for(self.devices, NMOS, self.tt, i_ref, gm_id or g["mirror_gm_id"],
                              g["mirror_l_um"], 1.0), g["mirror_l_um"]).size
        feed, _ = self.copy(copy_name, node, 1.0,
                            lambda c: self.look.vgs(NMOS, c, self.reference[c][0], diode))
        return diode, feed

    def floor(self, corner, what, value, limit):
        self.margins.append((corner, what, value, limit, True))

    def filter(self, leg, node, line, rail, cap_pf=None, gates=(), both=False):
        """R from node to line and cap_cmim from line to rail, pole at the target at tt with
        the gate capacitance of the (size, model) pairs in `gates` on the line counted, and the
        start-up switch across R: an NMOS on EN for a line to VSS, a PMOS on ENB for one to VDD,
        both for a line (PGF) that starts near VSS and ends near VDD."""
        g = self.g
        side = CAP_SIDE_UM
        unit_pf = sizing.cmim_capacitance_pf(side, side)
        caps = max(1, math.ceil((cap_pf or unit_pf) / unit_pf - 1e-9))
        c_pf = caps * unit_pf
        gate_pf = sum(gate_capacitance_f(size, model) for size, model in gates) * 1e12
        ohm = 1.0 / (2 * math.pi * g["pole_tt_khz"] * 1e3 * (c_pf + gate_pf) * 1e-12)
        r_size = rppd_size(ohm, g["resistor_w_um"])
        prefix = leg.name.upper().replace("_", "")
        self.parts += chain("RF" + prefix, node, line, r_size, rail)
        for k in range(caps):
            self.parts.append(Device("CF%s%d" % (prefix, k + 1), "cap_cmim", (line, rail),
                                     {"w_um": side, "l_um": side}))
        if rail == "VSS" or both:
            self.parts.append(mos("SW" + prefix + ("N" if both else ""), NMOS, node, "EN", line,
                                  "VSS", SWITCH_W_UM[NMOS], SWITCH_L_UM))
        if rail == "VDD":
            self.parts.append(mos("SW" + prefix, PMOS, node, "ENB", line, "VDD",
                                  SWITCH_W_UM[PMOS], SWITCH_L_UM))
        leg.line = line
        leg.filter_ohm, leg.filter_pf, leg.caps, leg.rail = rppd_ohm(r_size), c_pf, caps, rail
        leg.gate_pf = gate_pf
        for c in self.corners:
            point = self.spec.corners.get(c) or self.spec.crossings[c]
            r = leg.filter_ohm * rppd_scale(self.devices, c, self.tt)
            cap = c_pf * 1e-12 * cap_factor(point.cap) + gate_pf * 1e-12
            leg.pole_hz[c] = 1.0 / (2 * math.pi * r * cap)

    def attenuation(self, leg):
        ratio = self.ripple_hz / leg.pole_hz[self.tt]
        return 1.0 / math.sqrt(1.0 + ratio * ratio)


def startup_control(spec):
    """The start-up timer and its switches. T starts at VSS with the supply and is held there
    while SU kicks the reference; then a small copy of PG charges the MOS cap on T. EB (an
    inverter tripping low on T) pulls PG, PGF and PC down, so every copy, source feed and
    cascode runs hard while the filtered lines charge; EN and ENB (an inverter tripping high)
    keep the filter switches closed while every leg settles through its own diode."""
    g = spec.group("bias_gen")
    w_cap = g["startup_timer_pf"] * 1e-12 / oxide_capacitance_f_um2(NMOS) / TIMER_CAP_L_UM
    return [mos("MSTD", PMOS, "T", "PG", "VDD", "VDD", *TIMER_COPY),
            mos("MCT", NMOS, "VSS", "T", "VSS", "VSS", w_cap, TIMER_CAP_L_UM),
            mos("MTR", NMOS, "T", "SU", "VSS", "VSS", 1.0, 1.0),
            mos("MGP", PMOS, "EB", "T", "VDD", "VDD", 0.5, 4.0),
            mos("MGN", NMOS, "EB", "T", "VSS", "VSS", 4.0, 1.0),
            mos("MEP", PMOS, "EN", "T", "VDD", "VDD", 4.0, 1.0),
            mos("MEN", NMOS, "EN", "T", "VSS", "VSS", 0.5, 4.0),
            mos("MBP", PMOS, "ENB", "EN", "VDD", "VDD", 2.0, 1.0),
            mos("MBN", NMOS, "ENB", "EN", "VSS", "VSS", 1.0, 1.0),
            mos("MSB", NMOS, "PG", "EB", "VSS", "VSS", g["boost_w_um"], 1.0),
            mos("MSC", NMOS, "PC", "EB", "VSS", "VSS", 1.0, 2.0),
            mos("MSF", NMOS, "PGF", "EB", "VSS", "VSS", g["boost_w_um"], 1.0)]


def startup_figures(sized):
    """Each filtered line's charge time, 10 to 90 % of its level at the start-up current, at the
    locked corners; the tail when VDD passes the check supply (its leg's operating point: the
    cascoded copy leaves it within 1 % of its value at 3.3 V); and the start-up bench's length,
    the ramp and five time constants of the slowest filter."""
    spec = sized.spec
    g = spec.group("bias_gen")
    i_su = g["startup_ua"] * 1e-6
    locked = list(spec.corners)
    lines, poles = {}, []
    for leg in list(sized.legs.values()) + [sized.pg_filter]:
        times = {}
        for c in locked:
            c_f = leg.filter_pf * 1e-12 * cap_factor(spec.corners[c].cap) + leg.gate_pf * 1e-12
            times[c] = charge_time_s(c_f, leg.line_v[c], i_su)
            poles.append(leg.pole_hz[c])
        lines[leg.line] = {"pf": leg.filter_pf + leg.gate_pf,
                             "level_v": {c: leg.line_v[c] for c in locked}, "charge_s": times}
    stop = run_length_s(spec["supply.ramp_us"] * 1e-6, poles)
    tail = {c: sized.legs["tail"].values[c] for c in locked} if "tail" in sized.legs else {}
    return {"current_a": i_su, "lines": lines, "tail_a": tail,
            "ramp_us": spec["supply.ramp_us"], "run_us": math.ceil(stop * 2e6) / 2}


def _tail(ctx):
    leg = Leg("tail", "TAIL", "current")
    lf, g, look = ctx.legs_file["tail"], ctx.g, ctx.look
    i_ref = ctx.legs_file["reference_ua"] * 1e-6
    ratio = lf["fixed_ma"] * 1e-3 / i_ref
    diode, feed = ctx.fed_diode("MPT", "NT", g["tail_gm_id"])
    diode_in = {c: look.vgs(NMOS, c, feed[c], diode) for c in ctx.corners}
    sink = dict(diode)
    for _ in range(3):
        sink["w_um"], sink["ng"] = fingers(diode["w_um"] * ratio)
        got = look.current(NMOS, ctx.tt, diode_in[ctx.tt], lf["node_v"], sink)
        ratio *= lf["fixed_ma"] * 1e-3 / got
    ctx.parts += [Device("MNTD", NMOS, ("NT", "NT", "VSS", "VSS"), diode),
                  Device("MNT", NMOS, ("TAIL", "NTF", "VSS", "VSS"), sink)]
    ctx.filter(leg, "NT", "NTF", "VSS", gates=[(sink, NMOS)])
    for c in ctx.corners:
        leg.values[c] = look.current(NMOS, c, diode_in[c], lf["node_v"], sink)
        leg.line_v[c] = diode_in[c]
        ctx.floor(c, "MNT VDS at the tail node", lf["node_v"],
                  vdsat(look.figure("gm_id", NMOS, c, diode_in[c], lf["node_v"], sink)))

    # supply: the feed's gds, through the diode and the filter, times the ratio
    tt = ctx.tt
    ripple = feed[tt] * (ctx.sensitivity + ctx.copy_gds_id(diode_in[tt]))
    leg.transfer = ratio * abs(ripple) * ctx.attenuation(leg)
    leg.transfer_open = ratio * abs(ripple)
    return leg


def _dac(ctx):
    leg = Leg("dac", "DACG", "current")
    lf, g, look = ctx.legs_file["dac"], ctx.g, ctx.look
    vdd = ctx.spec["supply.vdd_v"]
    diode, feed = ctx.fed_diode("MPD", "ND")
    unit = {"w_um": fingers(lf["w_um"])[0], "l_um": lf["l_um"], "ng": fingers(lf["w_um"])[1]}
    sink = dict(diode)
    ratio = lf["ratio"]
    gate_tt = look.vgs(NMOS, ctx.tt, feed[ctx.tt], diode)
    for _ in range(4):
        sink["w_um"], sink["ng"] = fingers(diode["w_um"] * ratio)
        vsg = look.vgs(PMOS, ctx.tt, lf["unit_ua"] * 1e-6, unit)
        got = look.current(NMOS, ctx.tt, gate_tt, vdd - vsg, sink)
        ratio *= lf["unit_ua"] * 1e-6 / got
    ctx.parts += [Device("MNDD", NMOS, ("ND", "ND", "VSS", "VSS"), diode),
                  Device("MNDS", NMOS, ("DP", "ND", "VSS", "VSS"), sink),
                  Device("MPDD", PMOS, ("DP", "DP", "VDD", "VDD"), unit)]
    codes = ctx.spec["dac.codes"]
    gm_full = codes * lf["unit_ua"] * 1e-6 * ctx.spec["dac.unit_gm_id"]
    budget = g["dac_ripple_ua_per_v"] * 1e-6
    cap_pf = g["gate_line_ff"] * 1e-3 * gm_full / budget
    full_scale = dict(unit, w_um=unit["w_um"] * codes)
    ctx.filter(leg, "DP", "DACG", "VDD", cap_pf, gates=[(full_scale, PMOS)])
    for c in ctx.corners:
        gate = look.vgs(NMOS, c, feed[c], diode)
        i_unit = look.current(NMOS, c, gate, vdd - 1.0, sink)
        vsg = look.vgs(PMOS, c, i_unit, unit, None)
        i_unit = look.current(NMOS, c, gate, vdd - vsg, sink)
        vsg = look.vgs(PMOS, c, i_unit, unit, None)
        ctx.floor(c, "MNDS VDS", vdd - vsg,
                  vdsat(look.figure("gm_id", NMOS, c, gate, vdd - vsg, sink)))
        leg.line_v[c] = vsg
        leg.values[c] = codes * look.current(PMOS, c, vsg, ctx.legs_file["cmfb"]["load_drop_v"],
                                             unit)

    # supply: the sink's gds into the diode, filtered, and the gate line's divider to VSS
    tt = ctx.tt
    gate = look.vgs(NMOS, tt, feed[tt], diode)
    vsg = look.vgs(PMOS, tt, lf["unit_ua"] * 1e-6, unit, None)
    ripple_i = lf["unit_ua"] * 1e-6 * (
        ctx.sensitivity + ctx.copy_gds_id(look.vgs(NMOS, tt, feed[tt], diode))
        + look.figure("gds_id", NMOS, tt, gate, vdd - vsg, sink))
    gm_diode = lf["unit_ua"] * 1e-6 * look.figure("gm_id", PMOS, tt, vsg, vsg, unit)
    leg.source_ripple = ripple_i / gm_diode
    leg.transfer = gm_full * gate_line_ripple(ripple_i / gm_diode, leg.filter_ohm,
                                              leg.filter_pf * 1e-12, g["gate_line_ff"] * 1e-15,
                                              ctx.ripple_hz)
    leg.transfer_open = gm_full * gate_line_ripple(ripple_i / gm_diode, leg.filter_ohm, 0.0,
                                                   g["gate_line_ff"] * 1e-15, ctx.ripple_hz)
    return leg


def gate_line_ripple(source, r_ohm, c_rail_f, c_vss_f, f_hz):
    """VSG ripple a volt of VDD on a PMOS gate line: driven through R from a node that moves
    `source` away from VDD, with C to VDD and its parasitic C to VSS."""
    w = 2 * math.pi * f_hz
    u = (source / r_ohm - 1j * w * c_vss_f) / (1.0 / r_ohm + 1j * w * (c_rail_f + c_vss_f))
    return abs(u)


def _cmfb(ctx):
    leg = Leg("cmfb", "CMREF", "voltage")
    lf, look = ctx.legs_file["cmfb"], ctx.look
    vdd = ctx.spec["supply.vdd_v"]
    diode, feed = ctx.fed_diode("MPC", "NC")
    gate_tt = look.vgs(NMOS, ctx.tt, feed[ctx.tt], diode)
    i_tt = look.current(NMOS, ctx.tt, gate_tt, vdd - lf["load_drop_v"], diode)
    drop_size = rppd_size(lf["load_drop_v"] / i_tt, ctx.spec["core.rl_w_um"])
    drop = rppd_ohm(drop_size)
    ctx.parts += [Device("MNCD", NMOS, ("NC", "NC", "VSS", "VSS"), diode),
                  Device("MNCS", NMOS, ("CR", "NC", "VSS", "VSS"), dict(diode)),
                  Device("MNCI", NMOS, ("CMI", "NC", "VSS", "VSS"), dict(diode)),
                  *chain("RDROP", "VDD", "CR", drop_size, "VDD")]
    ctx.filter(leg, "CR", "CMREF", "VDD")
    for c in ctx.corners:
        gate = look.vgs(NMOS, c, feed[c], diode)
        scale = rppd_scale(ctx.devices, c, ctx.tt)
        value = lf["load_drop_v"]
        for _ in range(3):
            value = look.current(NMOS, c, gate, vdd - value, diode) * drop * scale
        leg.values[c] = value
        leg.line_v[c] = value
        ctx.floor(c, "MNCS VDS", vdd - leg.values[c],
                  vdsat(look.figure("gm_id", NMOS, c, gate, vdd - leg.values[c], diode)))

    tt = ctx.tt
    gate = look.vgs(NMOS, tt, feed[tt], diode)
    ripple = feed[tt] * drop * (
        ctx.sensitivity + ctx.copy_gds_id(gate)
        + look.figure("gds_id", NMOS, tt, gate, vdd - lf["load_drop_v"], diode))
    leg.transfer = abs(ripple) * ctx.attenuation(leg)
    leg.transfer_open = abs(ripple)
    return leg


def _follower(name, pin, tag):
    def build(ctx):
        leg = Leg(name, pin, "voltage")
        lf, g, look = ctx.legs_file[name], ctx.g, ctx.look
        i_ref = ctx.legs_file["reference_ua"] * 1e-6
        vdd = ctx.spec["supply.vdd_v"]
        i_f = lf["follower_ua"] * 1e-6
        x, gate, line = "X" + tag, "G" + tag, "G%sF" % tag
        follower = {"w_um": fingers(lf["w_um"])[0], "l_um": lf["l_um"],
                    "ng": fingers(lf["w_um"])[1]}
        set_size = rppd_size(lf["v"] / i_ref, g["resistor_w_um"])
        ratio_f = i_f / i_ref
        feed_x, _ = ctx.copy("MP%sX" % tag, x, 1.0 + ratio_f, lambda c: lf["v"])
        diode, feed_n = ctx.fed_diode("MP%sN" % tag, "N" + tag)
        feed_s, _ = ctx.copy("MP%sS" % tag, pin, ratio_f, lambda c: lf["v"], "PGF")
        sink = dict(diode)
        sink["w_um"], sink["ng"] = fingers(diode["w_um"] * ratio_f)
        def level(c, r_set):
            n_gate = look.vgs(NMOS, c, feed_n[c], diode)
            scale = rppd_scale(ctx.devices, c, ctx.tt)
            v_x = lf["v"]
            for _ in range(ITERATIONS):
                vsg_r = look.vgs(PMOS, c, i_f, follower, None)
                i_rep = look.current(NMOS, c, n_gate, v_x - vsg_r, sink)
                v_x = (feed_x[c] - i_rep) * r_set * scale
            vsg_r = look.vgs(PMOS, c, i_rep, follower, None)
            vsg_f = look.vgs(PMOS, c, feed_s[c], follower, None)
            return v_x - vsg_r + vsg_f, v_x - vsg_r, n_gate

        for _ in range(4):
            r_set = rppd_ohm(set_size)
            set_size = rppd_size(r_set * lf["v"] / level(ctx.tt, r_set)[0], g["resistor_w_um"])
        r_set = rppd_ohm(set_size)
        ctx.parts += chain("R" + tag + "SET", x, "VSS", set_size)
        ctx.parts += [Device("MN%sD" % tag, NMOS, ("N" + tag, "N" + tag, "VSS", "VSS"), diode),
                      Device("MN%sR" % tag, NMOS, (gate, "N" + tag, "VSS", "VSS"), sink),
                      Device("MP%sR" % tag, PMOS, (gate, gate, x, x), dict(follower)),
                      Device("MP%sF" % tag, PMOS, ("VSS", line, pin, pin), dict(follower))]
        ctx.filter(leg, gate, line, "VSS", gates=[(follower, PMOS)])
        for c in ctx.corners:
            leg.values[c], gate_v, n_gate = level(c, r_set)
            leg.line_v[c] = gate_v
            ctx.floor(c, "MN%sR VDS" % tag, gate_v,
                      vdsat(look.figure("gm_id", NMOS, c, n_gate, gate_v, sink)))

        # supply: the feed of X through R, filtered; the source's gds through the follower
        tt = ctx.tt
        ripple_x = r_set * (ctx.sensitivity * lf["v"] / r_set
                            + feed_x[tt] * ctx.copy_gds_id(lf["v"]))
        vsg_f = look.vgs(PMOS, tt, i_f, follower, None)
        ripple_s = feed_s[tt] * ctx.copy_gds_id(lf["v"]) \
            / (i_f * look.figure("gm_id", PMOS, tt, vsg_f, lf["v"], follower))
        leg.transfer = abs(ripple_x) * ctx.attenuation(leg) + abs(ripple_s)
        leg.transfer_open = abs(ripple_x) + abs(ripple_s)
        return leg
    return build


LEG_BUILDERS = {"tail": _tail, "dac": _dac, "cmfb": _cmfb,
                "vb_lo": _follower("vb_lo", "VBLO", "L"),
                "vb_rf": _follower("vb_rf", "VBRF", "R")}


def vbe_slope(spec, devices, i_q):
    """dVBE/dT of npn13G2 Nx 1 at i_q, V_CE 0.75 V: the mean of ss and ff between -40 and 85 C
    (a locked corner and a crossing each), with the PTAT current's own rise (VT / T) added."""
    slopes = []
    points = dict(spec.crossings)
    points.update(spec.corners)
    for process in ("ss", "ff"):
        by_temp = {}
        for name, point in points.items():
            if point.process == process:
                by_temp.setdefault(point.temp_c, devices.vbe(name, 1, i_q, 0.75))
        if len(by_temp) < 2:
            raise BiasError("no two temperatures of process %s to read dVBE/dT" % process)
        low, high = min(by_temp), max(by_temp)
        slopes.append((by_temp[high] - by_temp[low]) / (high - low))
    return sum(slopes) / len(slopes) + BOLTZMANN / CHARGE


def rppd_scale(devices, corner, typical):
    """rppd at a corner over typ, from the rppd tables at one size."""
    return devices.resistance(corner, *RPPD_PROBE) / devices.resistance(typical, *RPPD_PROBE)


def vbe(devices, corner, ic_a, vce_v=0.75):
    """VBE of one npn13G2 Nx 1 unit; below the table's lowest current an exponential from it."""
    low = devices.table("npn13G2", corner).ic_range(1, vce_v)[0] * (1 + 1e-9)
    if ic_a >= low:
        return devices.vbe(corner, 1, ic_a, vce_v)
    vt = thermal_voltage(devices.temp_c(corner))
    return devices.vbe(corner, 1, low, vce_v) + vt * math.log(ic_a / low)


def reference_at(devices, look, corner, typical, ratio, r1, r2, unit_p, unit_n, vdd, cascode):
    """(PG's current, PTAT part, VBE part) in A at a corner, with the rppd at its grade, MP1
    and MP2 at the VSD that their cascodes leave them, and the NMOS pair's VGS error (MN2
    against the MN1 diode) that offsets B from A."""
    scale = rppd_scale(devices, corner, typical)
    r1, r2 = r1 * scale, r2 * scale
    vt = thermal_voltage(devices.temp_c(corner))

    def state(i_q2):
        v_b = vbe(devices, corner, i_q2 / ratio) + i_q2 * r1
        i_b = i_q2 + v_b / r2
        vsd = cascode.copy_vsd(corner, i_b, vdd)
        vsg = look.vgs(PMOS, corner, i_b, unit_p, vds=vsd)
        vgs2 = look.vgs(NMOS, corner, i_b, unit_n, vds=vdd - vsg - v_b)
        vgs1 = look.vgs(NMOS, corner, i_b, unit_n)
        i_a = look.current(PMOS, corner, vsg, vsd, unit_p)
        v_a = v_b
        for _ in range(3):
            vgs1 = look.vgs(NMOS, corner, i_a, unit_n, vds=vgs1)
            v_a = v_b - (vgs1 - vgs2)
        i_q1 = (i_q2 / ratio) * math.exp((v_a - vbe(devices, corner, i_q2 / ratio)) / vt)
        return i_q1 + v_a / r2 - i_a, i_b, v_b

    low, high = 0.6 * vt * math.log(ratio) / r1, 1.6 * vt * math.log(ratio) / r1
    if state(low)[0] * state(high)[0] > 0:
        raise BiasError("%s: the reference has no operating point between %.2f and %.2f uA of "
                        "PTAT current" % (corner, low * 1e6, high * 1e6))
    i_q2 = brentq(lambda i: state(i)[0], low, high, xtol=1e-13)
    _, i_b, v_b = state(i_q2)
    return (i_b, i_q2, v_b / r2)


def reference_margins(sized, ctx, vdd):
    stress = sized.spec["supply.stress_vdd_v"]
    for c in ctx.corners:
        i, i_q, _ = sized.reference[c]
        v_be = vbe(ctx.devices, c, i_q)
        vsg = ctx.vsg_ref(c)
        vgs = ctx.look.vgs(NMOS, c, i, _unit(sized, "MN1"))
        ctx.floor(c, "MN2 VDS", vdd - vsg - v_be,
                  vdsat(ctx.look.figure("gm_id", NMOS, c, vgs, vdd - vsg - v_be,
                                        _unit(sized, "MN2"))))
        vsd = ctx.copy_vsd(c)
        for name, drain_v in (("MP1", vdd - vsg), ("MP2", v_be + vgs)):
            ctx.floor(c, "%s VSD" % name, vsd,
                      vdsat(ctx.look.figure("gm_id", PMOS, c, vsg, vsd, ctx.unit_p)))
            vsd_c = ctx.cascode.vsd(c, i, drain_v)
            vsg_c = ctx.look.vgs(PMOS, c, i, ctx.cascode.unit, vds=vsd_c)
            ctx.floor(c, "%sC VSD" % name, vsd_c,
                      vdsat(ctx.look.figure("gm_id", PMOS, c, vsg_c, vsd_c, ctx.cascode.unit)))
        # every npn13G2 is diode-connected, so its V_CE is its VBE at any supply
        sized.margins.append((c, "Q1, Q2 V_CE at %.1f V" % stress, v_be, 1.5, False))


def _unit(sized, name):
    return next(d.size for d in sized.devices if d.name == name)


def margin_of(entry):
    corner, what, value, limit, floor = entry
    return value - limit if floor else limit - value


def least(margins):
    """The entry with the least margin; the first of equals."""
    if not margins:
        raise BiasError("no margins to judge")
    worst = margins[0]
    for entry in margins[1:]:
        if margin_of(entry) < margin_of(worst):
            worst = entry
    return worst


def check(sized):
    """Refuse a headroom, V_CE or pole miss, naming its point."""
    missed = ["%s: %s %.3f V against %s %.3f V" % (c, what, value,
                                                    "floor" if floor else "ceiling", limit)
              for c, what, value, limit, floor in sized.margins
              if margin_of((c, what, value, limit, floor)) < 0]
    for leg in sized.legs.values():
        for c, hz in leg.pole_hz.items():
            point = sized.spec.corners.get(c)
            if point is None or point.process not in POLE_LIMIT_HZ:
                continue
            if hz > POLE_LIMIT_HZ[point.process]:
                missed.append("%s: %s filter pole %.1f kHz above %.0f kHz"
                              % (c, leg.name, hz / 1e3, POLE_LIMIT_HZ[point.process] / 1e3))
    if missed:
        raise BiasError("bias_gen misses %d point(s):\n  %s" % (len(missed), "\n  ".join(missed)))


# REPORT

def report(sized):
    tt = sized.tt
    i = sized.reference
    lines = ["reference %.2f uA at %s = VT ln 8 / R1 + VBE / R2 (%.2f + %.2f uA); R1 %.0f ohm, "
             "R2 %.0f ohm, R2/R1 %.2f from dVBE/dT %.3f mV/K"
             % (i[tt][0] * 1e6, tt, i[tt][1] * 1e6, i[tt][2] * 1e6, sized.r1_ohm, sized.r2_ohm,
                sized.r2_ohm / sized.r1_ohm, sized.slope_v_k * 1e3),
             "reference at every corner: " + ", ".join("%s %.2f uA" % (c, v[0] * 1e6)
                                                       for c, v in i.items())]
    for leg in sized.legs.values():
        unit, scale = ("mA", 1e3) if leg.kind == "current" else ("V", 1.0)
        lines.append("%s leg (%s): %s; pole %s; filter %.0f kohm, %d x %.2f pF to %s; supply "
                     "at %.0f kHz %.3g %s (cap cut %.3g %s)"
                     % (leg.name, leg.output,
                        ", ".join("%s %.4g %s" % (c, v * scale, unit)
                                  for c, v in leg.values.items()),
                        ", ".join("%s %.1f kHz" % (c, hz / 1e3) for c, hz in leg.pole_hz.items()),
                        leg.filter_ohm / 1e3, leg.caps, leg.filter_pf / leg.caps, leg.rail,
                        sized.ripple_hz / 1e3, leg.transfer, leg.unit, leg.transfer_open,
                        leg.unit))
    su = sized.startup
    lines.append("start-up at %.0f uA a line, 10 to 90 %% of its level: %s; the tail at %s; "
                 "bench run %.1f us"
                 % (su["current_a"] * 1e6,
                    "; ".join("%s %s" % (line, ", ".join("%s %.3f us" % (c, t * 1e6)
                                                        for c, t in entry["charge_s"].items()))
                              for line, entry in su["lines"].items()),
                    ", ".join("%s %.3f mA" % (c, i * 1e3) for c, i in su["tail_a"].items()),
                    su["run_us"]))
    worst = least(sized.margins)
    lines.append("least headroom margin %+.3f V: %s, %s %.3f V against %.3f V"
                 % (margin_of(worst), worst[0], worst[1], worst[2], worst[3]))
    lines.append("bias_gen supply %.1f uA at %s (reference, copies and followers; the tail, "
                 "DAC and CMFB outputs left out)" % (sized.supply_a[tt] * 1e6, tt))
    return lines


# RECORD

def bench_params(sized, legs_file):
    """The .param values of the bias bench that follow this sizing."""
    unit = next(d.size for d in sized.devices if d.name == "MPDD")
    return {"tail_v": repr(legs_file["tail"]["node_v"]), "dac_w": "%gu" % unit["w_um"],
            "dac_l": "%gu" % unit["l_um"], "dac_ng": str(unit["ng"])}


def startup_params(sized, legs_file):
    """The .param values of the start-up bench that follow this sizing."""
    params = {"ramp_us": repr(sized.startup["ramp_us"]), "stop_us": repr(sized.startup["run_us"])}
    params.update({k: v for k, v in bench_params(sized, legs_file).items() if k != "tail_v"})
    return params


def notes(command):
    return ["bias_gen of rx_mixer: npn13G2 1:8 reference with its start-up, one PMOS copy of PG "
            "a leg, RC filters on the leg gates, sg13_hv_pmos followers with replicas.",
            "Written by `%s` from sizing/bias_gen.yaml; change the spec, not this file." % command]


def device_entries(devices):
    """The devices mapping of a sizing record: one group a device, named after it."""
    out = {}
    for device in devices:
        entry = {"model": device.model}
        entry.update(device.size)
        entry["instances"] = [device.name]
        out[device.name.lower()] = entry
    return out


def record_data(sized):
    devices = device_entries(sized.devices)
    legs = {}
    for leg in sized.legs.values():
        legs[leg.name] = {"output": leg.output, "kind": leg.kind,
                          "values": {c: _r(v) for c, v in leg.values.items()},
                          "pole_khz": {c: _r(hz / 1e3) for c, hz in leg.pole_hz.items()},
                          "supply_transfer": _r(leg.transfer),
                          "supply_transfer_open": _r(leg.transfer_open), "unit": leg.unit}
    su = sized.startup
    startup = {"current_ua": _r(su["current_a"] * 1e6), "ramp_us": su["ramp_us"],
               "run_us": su["run_us"],
               "lines": {line: {"pf": _r(e["pf"]),
                                "level_v": {c: _r(v) for c, v in e["level_v"].items()},
                                "charge_us": {c: _r(t * 1e6) for c, t in e["charge_s"].items()}}
                         for line, e in su["lines"].items()},
               "tail_ma": {c: _r(i * 1e3) for c, i in su["tail_a"].items()}}
    return {"cell": "bias_gen", "kit": sizing.KIT,
            "bias": {"vdd_v": sized.spec["supply.vdd_v"],
                     "reference_ua": _r(sized.reference[sized.tt][0] * 1e6),
                     "ripple_hz": sized.ripple_hz},
            "targets": {}, "devices": devices, "legs": legs, "startup": startup,
            "nets": {device.name: list(device.nodes) for device in sized.devices}}


def _r(value, digits=4):
    if value == 0:
        return 0.0
    return float("%.*g" % (digits, value))


# THE CORE'S STACK ON THESE LEVELS

def core_stack(sized, core_record, devices):
    """(worst level, margin) of core_levels; a miss is refused, naming its points."""
    levels = core_levels(sized, core_record, devices)
    missed = stack.misses(levels)
    if missed:
        lines = ["%s: %s" % (point, margin) for point, margin in missed]
        raise BiasError("the core's stack on bias_gen's levels misses %d point(s):\n  %s"
                        % (len(missed), "\n  ".join(lines)))
    return stack.worst(levels)


def core_levels(sized, core_record, devices):
    """The core's stack at every point of `size mixer`, with VB_LO, VB_RF and the CMFB's drop
    at each corner and crossing as this sizing predicts them."""
    spec = sized.spec
    bias_of = core_record.bias
    groups = core_record.groups
    design = stack.Design(
        vb_lo_v=bias_of["vb_lo_v"], vb_rf_v=bias_of["vb_rf_v"],
        load_drop_v=spec["core.load_drop_v"],
        unit_a=unit_current(spec["dac.range_pct"] / 100, spec["core.tail_ma"] * 1e-3,
                            spec["dac.codes"]),
        lo_peak_v=spec["signals.lo_peak_v"], sense_ohm=spec["cmfb.sense_kohm"] * 1e3,
        nx_quad=groups["quad"].size["Nx"], units_quad=len(groups["quad"].instances) // 4,
        nx_input=groups["input"].size["Nx"], units_input=len(groups["input"].instances) // 2,
        sigma=spec["bias.reference_sigma_pct"] / 100, follower_l_um=spec["bias.follower_l_um"],
        follower_gm_id=spec["bias.follower_gm_id"], source_gm_id=spec["bias.source_gm_id"])
    levels = []
    for point in stack_points(spec):
        c = point.corner
        drop = sized.legs["cmfb"].values[c] if "cmfb" in sized.legs else design.load_drop_v
        here = replace(design, vb_lo_v=sized.legs["vb_lo"].values[c],
                       vb_rf_v=sized.legs["vb_rf"].values[c], load_drop_v=drop)
        rl = devices.resistance(c, groups["rl"].size["w_um"], groups["rl"].size["l_um"])
        re = devices.resistance(c, groups["re"].size["w_um"], groups["re"].size["l_um"])
        levels.append(stack.level(here, point, rl, re, devices))
    return levels
