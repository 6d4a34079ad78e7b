from ..tables import TableError
from .switching import divided_efficiency
from .switching import positive, thermal_voltage

STACK_FLOOR_V = 0.4
IDEAL_TOLERANCE = 0.05


def terminal_gm(table, nx, ic_a, vce_v, kind="iso"):
    """dIc/dVBE at the pins of one npn13G2 unit in S; isothermal unless kind is "dc"."""
    return table.at(_kind(kind, "gm"), nx, positive("ic_a", ic_a), positive("vce_v", vce_v))


def dvbe_dic(table, nx, ic_a, vce_v, kind="iso"):
    """dVBE/dIc of one npn13G2 unit in ohm."""
    return 1.0 / terminal_gm(table, nx, ic_a, vce_v, kind)


def device_gm(table, nx, units, ic_a, vce_v, kind="iso"):
    """gm in S of a device of `units` equal units in parallel carrying ic_a in all."""
    if int(units) != units or units < 1:
        raise ValueError("units must be a whole number of at least 1, got %r" % units)
    return units * terminal_gm(table, nx, ic_a / units, vce_v, kind)


def beta(table, nx, ic_a, vce_v, kind="iso"):
    """Current gain of one unit: Ic/Ib ("dc") or the isothermal small-signal ic/ib."""
    return table.at(_kind(kind, "beta"), nx, positive("ic_a", ic_a), positive("vce_v", vce_v))


def ideal_ratio(table, nx, ic_a, vce_v, kind="iso"):
    """gm over Ic/VT at the table's temperature."""
    return terminal_gm(table, nx, ic_a, vce_v, kind) * thermal_voltage(table.temp_c) / ic_a


def near_ideal(table, nx, ic_a, vce_v, kind="iso", tolerance=IDEAL_TOLERANCE):
    """True where gm lies within `tolerance` of Ic/VT, so Ic/VT may stand for it."""
    return abs(ideal_ratio(table, nx, ic_a, vce_v, kind) - 1.0) <= tolerance


def knee(table, nx, ic_a, kind="iso"):
    """V_CE at which gm falls 10 % below its value at 1.5 V, at a fixed Ic."""
    return table.knee(nx, positive("ic_a", ic_a), kind)


def quad_floor(table, nx, ic_a):
    """The stack's floor for the quad: the larger of 0.4 V and the isothermal knee."""
    return max(STACK_FLOOR_V, knee(table, nx, ic_a, "iso"))


def _kind(kind, figure):
    if kind not in ("iso", "dc"):
        raise TableError("kind %r is not iso or dc" % (kind,))
    return "%s_%s" % (figure, kind)


def pair_efficiency(table, nx, units, i_pair_a, vce_v, a_lo_v, temp_c, points=1024,
                    c_node_f=0.0, f_hz=0.0):
    """eta of a quad pair, each device `units` units, from the table's isothermal dVBE/dIc.

    The series resistance of the quad (re, rb/beta) softens the split against the LO and takes
    part of the RF current into the device that is switching off.
    """
    if int(units) != units or units < 1:
        raise ValueError("units must be a whole number of at least 1, got %r" % units)
    i_pair = positive("i_pair_a", i_pair_a)
    low, high = table.ic_range(nx, positive("vce_v", vce_v))
    if i_pair / units > high:
        raise TableError("%s: %g A a unit is above the table's %g A at Nx %d, VCE %g V"
                         % (table.path, i_pair / units, high, nx, vce_v))
    low = max(low * (1 + 1e-9), 1e-3 * i_pair / units) * units

    def resistance(i):
        return [table.at("dvbe_dic_iso", nx, float(value) / units, vce_v) / units
                for value in i]

    return divided_efficiency(a_lo_v, resistance, i_pair, low, temp_c, points, c_node_f, f_hz)
