import math
from dataclasses import dataclass, field

from .. import kit, tables
from . import hbt

FLOOR_QUAD_V = hbt.STACK_FLOOR_V
FLOOR_INPUT_V = 0.6
FLOOR_TAIL_V = 0.5
CEILING_V = 1.5
PHASES = ("crossing", "peak")
ITERATIONS = 6


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    code: int
    lo: str
    vdd_v: float
    sigmas: float
    crossing: bool = False     # a crossing of the spec, not a locked corner

    def __str__(self):
        return "%s%s, code %+d, LO %s, %.1f V, reference %+g sigma" % (
            self.corner, " (crossing)" if self.crossing else "", self.code, self.lo, self.vdd_v,
            self.sigmas)


@dataclass(frozen=True)
class Design:
    vb_lo_v: float
    vb_rf_v: float
    load_drop_v: float
    unit_a: float              # DAC unit current
    lo_peak_v: float           # differential
    sense_ohm: float           # each CMFB sense resistor
    nx_quad: int
    units_quad: int
    nx_input: int
    units_input: int
    sigma: float               # reference, as a fraction
    follower_l_um: float
    follower_gm_id: float
    source_gm_id: float


@dataclass(frozen=True)
class Margin:
    what: str
    value_v: float
    limit_v: float
    floor: bool                # True: value >= limit; False: value <= limit

    @property
    def margin_v(self):
        return self.value_v - self.limit_v if self.floor else self.limit_v - self.value_v

    def __str__(self):
        return "%s %.3f V against %s %.3f V: margin %+.3f V" % (
            self.what, self.value_v, "floor" if self.floor else "ceiling", self.limit_v,
            self.margin_v)


@dataclass(frozen=True)
class Level:
    point: Point
    rl_ohm: float
    re_ohm: float
    i_tail_a: float
    i_out_a: float             # quad collector current into each output
    i_dac_a: float
    v_outp_v: float
    v_outn_v: float
    v_qe_v: float
    v_ie_v: float
    v_tail_v: float
    vce_quad_min_v: float
    vce_quad_max_v: float
    vce_input_v: float
    vbc_quad_max_v: float
    quad_floor_v: float
    vsg_lo_v: float
    vsg_rf_v: float
    margins: tuple = field(default=())

    @property
    def worst(self):
        return least(self.margins)


def least(margins):
    """The margin with the least value; the first of equals."""
    if not margins:
        raise StackError("no margins to judge")
    worst = margins[0]
    for item in margins[1:]:
        if item.margin_v < worst.margin_v:
            worst = item
    return worst


def points(corners, codes, vdds, sigmas, crossing=False):
    return [Point(c, code, lo, vdd, s, crossing) for c in corners for code in codes
            for lo in PHASES for vdd in vdds for s in sigmas]


class TableDevices:
    """Device figures at a locked corner or a crossing, from build/tables."""

    def __init__(self, corners, table_dir="build/tables", crossings=None):
        crossings = crossings or {}
        clash = set(corners) & set(crossings)
        if clash:
            raise StackError("crossing %s has the name of a locked corner"
                             % ", ".join(sorted(clash)))
        self.corners = {**corners, **crossings}
        self.crossings = set(crossings)
        self.table_dir = table_dir
        self._tables = {}
        self._knees = {}
        self._etas = {}
        self._vsgs = {}

    def _table(self, device, corner):
        if corner not in self.corners:
            raise StackError("%s is neither a locked corner nor a crossing" % corner)
        record = self.corners[corner]
        key = corner if corner in self.crossings else record.process
        if (device, key) not in self._tables:
            table = tables.load(device, key, self.table_dir)
            # A table left from an older spec or limits file would be read without a word.
            library = kit.library_line(device, record)
            if (table.corner, table.temp_c, table.meta.get("library")) != (
                    corner, record.temp_c, library):
                raise StackError("%s was built for %s at %g C with %s, not for %s at %g C with "
                                 "%s; run `make build`" % (table.path, table.corner, table.temp_c,
                                                           table.meta.get("library"), corner,
                                                           record.temp_c, library))
            self._tables[(device, key)] = table
        return self._tables[(device, key)]

    def table(self, device, corner):
        return self._table(device, corner)

    def temp_c(self, corner):
        return self.corners[corner].temp_c

    def resistance(self, corner, w_um, l_um):
        return float(self._table("rppd", corner).resistance(w_um, l_um))

    def vbe(self, corner, nx, ic_a, vce_v):
        return float(self._table("npn13G2", corner).at("vbe", nx, ic_a, _inside(vce_v)))

    def beta(self, corner, nx, ic_a, vce_v):
        return float(hbt.beta(self._table("npn13G2", corner), nx, ic_a, _inside(vce_v), "dc"))

    def gm(self, corner, nx, ic_a, vce_v):
        return float(hbt.terminal_gm(self._table("npn13G2", corner), nx, ic_a, _inside(vce_v)))

    def beta_iso(self, corner, nx, ic_a, vce_v):
        return float(hbt.beta(self._table("npn13G2", corner), nx, ic_a, _inside(vce_v)))

    def pair_efficiency(self, corner, nx, units, i_pair_a, vce_v, a_lo_v):
        key = (corner, nx, units, round(i_pair_a, 9), round(_inside(vce_v), 4), a_lo_v)
        if key not in self._etas:
            self._etas[key] = hbt.pair_efficiency(self._table("npn13G2", corner), nx, units,
                                                  i_pair_a, _inside(vce_v), a_lo_v,
                                                  self.temp_c(corner))
        return self._etas[key]

    def knee(self, corner, nx, ic_a):
        key = (corner, nx, round(ic_a, 9))
        if key not in self._knees:
            self._knees[key] = float(hbt.knee(self._table("npn13G2", corner), nx, ic_a))
        return self._knees[key]

    def vsg(self, corner, gm_id, l_um, vsd_v):
        key = (corner, gm_id, l_um, vsd_v)
        if key not in self._vsgs:
            table = self._table("sg13_hv_pmos", corner)
            self._vsgs[key] = table.vgs_for("gm_id", gm_id, l_um, vsd_v)
        return self._vsgs[key]

    def id_w(self, corner, gm_id, l_um, vsd_v):
        table = self._table("sg13_hv_pmos", corner)
        return table.at("id_w", l_um, vsd_v, self.vsg(corner, gm_id, l_um, vsd_v))

    def gds_id(self, corner, gm_id, l_um, vsd_v):
        table = self._table("sg13_hv_pmos", corner)
        return table.at("gds_id", l_um, vsd_v, self.vsg(corner, gm_id, l_um, vsd_v))


# Figures are read at V_CE 0.4 to 1.5 V. Below 0.4 V the point fails its floor anyway and the
# table's rows end short of the saturated currents; above 1.5 V the table ends.
def _inside(vce_v):
    return min(max(vce_v, FLOOR_QUAD_V), CEILING_V)


def level(design, point, rl_ohm, re_ohm, devices):
    """The core's node voltages and margins at one point, with the CMFB holding the load drop."""
    d = design
    corner = point.corner
    scale = 1.0 + point.sigmas * d.sigma
    vb_lo, vb_rf = d.vb_lo_v * scale, d.vb_rf_v * scale
    drop, unit = d.load_drop_v * scale, d.unit_a * scale
    peak = point.lo == "peak"
    if point.lo not in PHASES:
        raise StackError("LO phase %r is not one of %s" % (point.lo, ", ".join(PHASES)))

    # loads: the CMFB holds the mean drop; the DAC code steers its whole current to one side
    i_dac = abs(point.code) * unit
    i_out = drop / rl_ohm + i_dac / 2.0
    diff = rl_ohm * math.copysign(i_dac, point.code) / (1.0 + rl_ohm / d.sense_ohm)
    v_outp = point.vdd_v - drop + diff / 2.0
    v_outn = point.vdd_v - drop - diff / 2.0
    v_low, v_high = min(v_outp, v_outn), max(v_outp, v_outn)

    # quad and input pair: the on device at the LO peak carries its whole side
    share = 1.0 if peak else 0.5
    lo_base = vb_lo + (d.lo_peak_v / 2.0 if peak else 0.0)
    vce_q = vce_in = 0.8
    for _ in range(ITERATIONS):
        ic_q_unit = i_out * share / d.units_quad
        ic_in = i_out * (1.0 + 1.0 / devices.beta(corner, d.nx_quad, ic_q_unit, vce_q))
        ic_in_unit = ic_in / d.units_input
        v_qe = lo_base - devices.vbe(corner, d.nx_quad, ic_q_unit, vce_q)
        v_ie = vb_rf - devices.vbe(corner, d.nx_input, ic_in_unit, vce_in)
        vce_q, vce_in = v_low - v_qe, v_qe - v_ie
    beta_in = devices.beta(corner, d.nx_input, ic_in_unit, vce_in)
    i_side = ic_in * (1.0 + 1.0 / beta_in)
    v_tail = v_ie - i_side * re_ohm
    vce_q_max = v_high - v_qe
    vbc_q = lo_base - v_low
    quad_floor = max(FLOOR_QUAD_V, devices.knee(corner, d.nx_quad, ic_q_unit))

    # sg13_hv_pmos followers on VB_LO and VB_RF, each under a current source from VDD
    vdsat = 2.0 / d.source_gm_id
    vsg_lo = devices.vsg(corner, d.follower_gm_id, d.follower_l_um, vb_lo)
    vsg_rf = devices.vsg(corner, d.follower_gm_id, d.follower_l_um, vb_rf)

    margins = (
        Margin("quad V_CE", vce_q, quad_floor, True),
        Margin("quad V_CE", vce_q_max, CEILING_V, False),
        Margin("input V_CE", vce_in, FLOOR_INPUT_V, True),
        Margin("input V_CE", vce_in, CEILING_V, False),
        Margin("tail node", v_tail, FLOOR_TAIL_V, True),
        Margin("tail node", v_tail, CEILING_V, False),
        Margin("VB_LO follower source headroom", point.vdd_v - vb_lo, vdsat, True),
        Margin("VB_LO follower gate", vb_lo - vsg_lo, vdsat, True),
        Margin("VB_RF follower source headroom", point.vdd_v - vb_rf, vdsat, True),
        Margin("VB_RF follower gate", vb_rf - vsg_rf, vdsat, True),
    )
    return Level(point, rl_ohm, re_ohm, 2.0 * i_side, i_out, i_dac, v_outp, v_outn, v_qe, v_ie,
                 v_tail, vce_q, vce_q_max, vce_in, vbc_q, quad_floor, vsg_lo, vsg_rf, margins)


def evaluate(design, listed, resistors, devices):
    """Every listed point; resistors maps a corner to (RL, RE) in ohm."""
    out = []
    for point in listed:
        if point.corner not in resistors:
            raise StackError("no RL and RE at corner %s" % point.corner)
        rl, re = resistors[point.corner]
        out.append(level(design, point, rl, re, devices))
    return out


def worst(levels):
    """(level, margin) of the least margin over every point; the first of equals."""
    if not levels:
        raise StackError("no points to judge")
    found = levels[0], levels[0].worst
    for item in levels[1:]:
        margin = item.worst
        if margin.margin_v < found[1].margin_v:
            found = item, margin
    return found


def least_at_crossings(levels):
    """crossing -> (level, margin) of its least margin, in order of first appearance."""
    out = {}
    for item in levels:
        if not item.point.crossing:
            continue
        name, margin = item.point.corner, item.worst
        if name not in out or margin.margin_v < out[name][1].margin_v:
            out[name] = (item, margin)
    return out


def misses(levels):
    """Every (point, margin) below its floor or above its ceiling."""
    return [(item.point, m) for item in levels for m in item.margins if m.margin_v < 0]


def check(levels):
    """Refuse a stack that misses a point; the worst (level, margin) otherwise."""
    missed = misses(levels)
    if missed:
        lines = ["%s: %s" % (point, margin) for point, margin in missed]
        raise StackError("the stack misses %d point(s):\n  %s" % (len(missed), "\n  ".join(lines)))
    return worst(levels)
