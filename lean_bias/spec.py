import math
import re
from dataclasses import dataclass, field

import yaml

from . import kit

# group -> keys; every key is a number
SCHEMA = {
    "gain": ("target_tt_db", "over_limit_db"),
    "signals": ("lo_peak_v", "lo_ghz", "rf_source_ohm", "if_mhz", "coupled_lo_dbc"),
    "supply": ("vdd_v", "stress_vdd_v", "design_ma", "ramp_us"),
    "core": ("tail_ma", "load_drop_v", "c_load_pf", "quad_ma_per_nx", "input_ma_per_nx",
             "units_per_device", "rl_w_um", "re_w_um"),
    "dac": ("range_pct", "codes", "unit_l_um", "unit_gm_id", "unit_vsd_v", "cascode_l_um",
            "cascode_gm_id", "cascode_bias_ua", "switch_l_um", "switch_drop_mv"),
    "cmfb": ("sense_kohm",),
    "bias": ("reference_ua", "reference_sigma_pct", "stack_sigmas", "follower_ua",
             "follower_l_um", "follower_gm_id", "source_gm_id", "tail_fixed_share"),
    "wiring": ("wire_r_loss_db",),
    "bias_gen": ("reference_ratio", "resistor_w_um", "mirror_l_um", "mirror_gm_id", "tail_gm_id",
                 "startup_w_um", "startup_l_um", "pole_tt_khz", "gate_line_ff",
                 "dac_ripple_ua_per_v", "cascode_l_um", "cascode_gm_id", "copy_vsd_v",
                 "cascode_bias_ua", "startup_timer_pf", "startup_ua", "boost_w_um"),
}
WHOLE = {("core", "units_per_device"), ("dac", "codes"), ("bias", "stack_sigmas"),
         ("bias_gen", "reference_ratio")}
SIGNED = {("signals", "coupled_lo_dbc")}
CROSSING_KEYS = ("name", "process", "temp_c", "res", "cap", "hbt")
NAME = re.compile(r"[a-z][a-z0-9_]*")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    path: str
    cell: str
    values: dict          # (group, key) -> number
    corners: dict         # name -> kit.Corner
    gain_min_db: float    # the locked conversion_gain minimum
    crossings: dict = field(default_factory=dict)   # name -> kit.Corner, beside the locked ones

    def __getitem__(self, name):
        group, key = name.split(".")
        return self.values[(group, key)]

    def group(self, group):
        """key -> value of one group."""
        return {key: value for (name, key), value in self.values.items() if name == group}


def load(path, limits=kit.LIMITS):
    path = str(path)
    try:
        with open(path, encoding="utf-8") as fh:
            data = yaml.safe_load(fh)
    except FileNotFoundError:
        raise SpecError("%s: no such file" % path) from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as exc:
        raise SpecError("%s: garbled: %s" % (path, " ".join(str(exc).split()))) from None
    if not isinstance(data, dict):
        raise SpecError("%s: garbled: the spec is not a mapping" % path)
    _keys(path, "", data, ("cell", "kit", "crossings") + tuple(SCHEMA))
    try:
        kit.check_kit(data["kit"])
    except kit.KitError as exc:
        raise SpecError("%s: kit: %s" % (path, exc)) from None
    values = {}
    for group, keys in SCHEMA.items():
        entries = data[group]
        if not isinstance(entries, dict):
            raise SpecError("%s: %s: must be a mapping" % (path, group))
        _keys(path, group + ".", entries, keys)
        for key in keys:
            values[(group, key)] = _number(path, group, key, entries[key])
    corners = kit.corners(limits)
    crossings = _crossings(path, data["crossings"], corners, values[("supply", "vdd_v")])
    return Spec(path, str(data["cell"]), values, corners, gain_minimum(limits), crossings)


def _keys(path, where, data, keys):
    for key in data:
        if key not in keys:
            raise SpecError("%s: %s%s: unknown key" % (path, where, key))
    for key in keys:
        if key not in data:
            raise SpecError("%s: %s%s: missing key" % (path, where, key))


def _crossings(path, entries, corners, vdd_v):
    if not isinstance(entries, list):
        raise SpecError("%s: crossings: must be a list" % path)
    processes = kit.processes()
    # A crossing's tables are keyed by its name, so a name equal to a locked process would
    # overwrite that process's DEVICE_PROCESS.npz.
    taken = set(corners) | {c.process for c in corners.values()}
    out = {}
    for i, entry in enumerate(entries):
        where = "%s: crossings[%d]" % (path, i)
        if not isinstance(entry, dict):
            raise SpecError("%s: must be a mapping" % where)
        _keys(where, "", entry, CROSSING_KEYS)
        name = entry["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise SpecError("%s: name %r is not a lower-case word" % (where, name))
        where = "%s: crossing %s" % (path, name)
        if name in taken:
            raise SpecError("%s: the name clashes with a locked corner or its process" % where)
        if name in out:
            raise SpecError("%s: given twice" % where)
        if not isinstance(entry["process"], str) or entry["process"] not in processes:
            raise SpecError("%s: process %r is not one of %s"
                            % (where, entry["process"], ", ".join(sorted(processes))))
        temp = entry["temp_c"]
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise SpecError("%s: temp_c %r is not a number" % (where, temp))
        for key in ("res", "cap", "hbt"):
            if entry[key] not in kit.GRADES:
                raise SpecError("%s: %s %r is not one of %s"
                                % (where, key, entry[key], ", ".join(kit.GRADES)))
        out[name] = kit.Corner(name, entry["process"], float(temp), vdd_v, entry["res"],
                               entry["cap"], entry["hbt"])
    return out


def _number(path, group, key, value):
    where = "%s: %s.%s" % (path, group, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError("%s: %r is not a number" % (where, value))
    if (group, key) in WHOLE and value != int(value):
        raise SpecError("%s: %r is not a whole number" % (where, value))
    if (group, key) not in SIGNED and value <= 0:
        raise SpecError("%s: %r must be above 0" % (where, value))
    return int(value) if (group, key) in WHOLE else float(value)


def gain_minimum(limits=kit.LIMITS):
    """The locked conversion_gain minimum in dB."""
    data = kit.read_limits(limits)
    rows = [row for row in data.get("spec", []) if row.get("name") == "conversion_gain"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise SpecError("%s: no single conversion_gain row with a minimum" % limits)
    return float(rows[0]["min"])
