import csv
import math
from dataclasses import dataclass

from .. import kit, tables
from ..benches import deck_params
from ..sizing import SizingError
from . import hbt, wiring
from .mixer import (conversion_gain, coupled_lo_peak, gain_db, imbalance,
                    self_mixing_current)
from .switching import switch_efficiency

GAIN_TOLERANCE_DB = 1.0
EXTRACTED_TOLERANCE_DB = 0.2
COUPLED_LO_DBC = -10.0
ITERATIONS = 8


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class CorePoint:
    corner: str
    temp_c: float
    vdd_v: float
    rl_ohm: float
    re_ohm: float
    ic_input_a: float
    ic_quad_a: float
    vce_input_v: float
    vce_quad_v: float
    v_out_v: float
    gm_input_s: float
    beta_input: float
    beta_quad: float
    eta: float
    eta_tanh: float            # ideal exponential pair, for the record
    gm_eff_s: float
    gain_vv: float
    gain_db: float
    si_coupled: float


def units_per_device(record, group):
    names = record.groups[group].instances
    devices = {name.rstrip("ABCDEFGH") for name in names}
    if len(names) % len(devices):
        raise SizingError("%s: devices.%s: %d units do not split evenly over %d devices"
                          % (record.path, group, len(names), len(devices)))
    return len(names) // len(devices)


def resistor(record, group, table):
    size = record.groups[group].size
    if size["b"] != 0:
        raise PredictionError("devices.%s: b = %d, the rppd table holds b = 0 only"
                              % (group, size["b"]))
    return table.resistance(size["w_um"], size["l_um"])


def operating_point(record, corner, a_lo_v, table_dir="build/tables", limits=kit.LIMITS,
                    extracted=None, f_rf_hz=None):
    """The core's op and predicted gain at a locked corner, with the LO at its crossing; with
    `extracted` (a parsed rc netlist) the wires in the RE and RL paths and the wiring
    capacitance of the emitter nodes at f_rf_hz are counted."""
    point = kit.corners(limits).get(corner)
    if point is None:
        raise PredictionError("no locked corner %r" % corner)
    npn = tables.load("npn13G2", point.process, table_dir)
    rppd = tables.load("rppd", point.process, table_dir)
    for group in ("input", "quad", "rl", "re"):
        if group not in record.groups:
            raise SizingError("%s: devices.%s: missing group" % (record.path, group))
    nx_in = record.groups["input"].size["Nx"]
    nx_q = record.groups["quad"].size["Nx"]
    units_in = units_per_device(record, "input")
    units_q = units_per_device(record, "quad")
    rl = resistor(record, "rl", rppd)
    re = resistor(record, "re", rppd)
    i_tail = record.bias["i_tail_ma"] * 1e-3
    vb_lo, vb_rf = record.bias["vb_lo_v"], record.bias["vb_rf_v"]

    # DC point: each side takes half the tail, each quad device half of that at the crossing
    vce_in = vce_q = 1.0
    for _ in range(ITERATIONS):
        beta_in = hbt.beta(npn, nx_in, i_tail / 2 / units_in, vce_in, "dc")
        ic_in = i_tail / 2 * beta_in / (beta_in + 1)
        beta_q = hbt.beta(npn, nx_q, ic_in / 2 / units_q, vce_q, "dc")
        ic_q = ic_in / 2 * beta_q / (beta_q + 1)
        v_ie = vb_rf - npn.at("vbe", nx_in, ic_in / units_in, vce_in)
        v_qe = vb_lo - npn.at("vbe", nx_q, ic_q / units_q, vce_q)
        v_out = point.vdd_v - 2 * ic_q * rl
        vce_in, vce_q = v_qe - v_ie, v_out - v_qe

    # Small signal, isothermal at 2.4 GHz
    gm_in = hbt.device_gm(npn, nx_in, units_in, ic_in, vce_in)
    alpha_in = _alpha(hbt.beta(npn, nx_in, ic_in / units_in, vce_in))
    alpha_q = _alpha(hbt.beta(npn, nx_q, ic_q / units_q, vce_q))
    c_qe, f_rf, z_e = 0.0, 0.0, re
    if extracted is not None:
        if not f_rf_hz or f_rf_hz <= 0:
            raise PredictionError("the extracted prediction needs the RF frequency")
        wiring.check_sizes(extracted, [(record.groups[group].size["w_um"],
                                        record.groups[group].size["l_um"])
                                       for group in ("re", "rl")])
        wires = wiring.at_corner(extracted, rppd.resistance, re, rl)
        rl, re, c_qe, f_rf = wires.rl_ohm, wires.re_ohm, wires.c_qe_f, f_rf_hz
        z_e = wiring.emitter_impedance(re, wires.c_ie_f, f_rf)
    eta = hbt.pair_efficiency(npn, nx_q, units_q, 2 * ic_q, vce_q, a_lo_v, point.temp_c,
                              c_node_f=c_qe, f_hz=f_rf)
    eta_tanh = switch_efficiency(a_lo_v, point.temp_c)
    gm_eff = 1.0 / abs(z_e / alpha_in + 1.0 / gm_in)
    gain = conversion_gain(eta, gm_eff, rl, alpha_q)
    offset = self_mixing_current(eta, gm_eff, coupled_lo_peak(a_lo_v, COUPLED_LO_DBC))
    figures = (rl, re, ic_in, ic_q, vce_in, vce_q, v_out, gm_in, beta_in, beta_q, eta, eta_tanh,
               gm_eff, gain, gain_db(gain), imbalance(offset, i_tail))
    return CorePoint(corner, point.temp_c, point.vdd_v, *(float(v) for v in figures))


def _alpha(beta):
    return beta / (beta + 1.0)


def bench_param(deck_path, name):
    """A .param of a bench deck, such as the LO peak a_lo the gain is measured at."""
    try:
        with open(deck_path) as fh:
            params = deck_params(fh.read())
    except OSError as exc:
        raise PredictionError("%s: cannot read: %s" % (deck_path, exc)) from None
    if name not in params:
        raise PredictionError("%s: no .param %s" % (deck_path, name))
    return params[name]


def bench_lo(deck_path):
    return bench_param(deck_path, "a_lo")


def simulated(values_csv, row):
    """corner -> value of one row of signoff's spec/values.csv, or of several, one a run of
    `signoff sim`; a corner given twice fails."""
    if isinstance(values_csv, (list, tuple)):
        if not values_csv:
            raise PredictionError("no values file given")
        out, source = {}, {}
        for path in values_csv:
            for corner, value in simulated(path, row).items():
                if corner in out:
                    raise PredictionError("%s at %s is given in both %s and %s"
                                          % (row, corner, source[corner], path))
                out[corner], source[corner] = value, path
        return out
    try:
        with open(values_csv, newline="") as fh:
            reader = csv.DictReader(fh)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise PredictionError("%s: garbled: no row, where and value columns" % values_csv)
            out = {}
            for line, entry in enumerate(reader, 2):
                if entry["row"] != row:
                    continue
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise PredictionError("%s: line %d: value %r is not a number"
                                          % (values_csv, line, entry["value"])) from None
                if not math.isfinite(value) or entry["where"] in out:
                    raise PredictionError("%s: line %d: bad or repeated value for %s at %s"
                                          % (values_csv, line, row, entry["where"]))
                out[entry["where"]] = value
    except FileNotFoundError:
        raise PredictionError("%s: no such file; run `make signoff`" % values_csv) from None
    if not out:
        raise PredictionError("%s: no values of row %s" % (values_csv, row))
    return out


def compare(predicted, measured, tolerance_db=GAIN_TOLERANCE_DB):
    """Per corner (predicted, simulated, difference, within); the worst corner; all within."""
    missing = sorted(set(predicted) - set(measured))
    if missing:
        raise PredictionError("no simulated value at %s" % ", ".join(missing))
    rows = {}
    for corner, value in predicted.items():
        diff = value - measured[corner]
        rows[corner] = (value, measured[corner], diff, abs(diff) <= tolerance_db)
    worst = max(rows, key=lambda corner: abs(rows[corner][2]))
    return rows, worst, all(row[3] for row in rows.values())
