import hashlib
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import kit, sizing
from .analysis import core, wiring
from .ngspice import Job, run_all

CELL = "gilbert_core"
PORTS = ("VDD", "VSS", "OUTP", "OUTN", "LOP", "LON", "RFP", "RFN", "TAIL")
TOP_NODES = ("vdd", "0", "outp", "outn", "lop", "lon", "rfp", "rfn", "tail")
GROUPS = ("input", "quad")
GAIN_ROW = "core_gain"
REPORT_GAIN = "spec.core_gain"
REPORT_AGREEMENT_DB = 1e-4

GAIN_TOLERANCE_DB = core.GAIN_TOLERANCE_DB
EXTRACTED_TOLERANCE_DB = core.EXTRACTED_TOLERANCE_DB
CURRENT_TOLERANCE = 0.10
# A project choice, not a kit figure: 50 mV, about two V_T of error in the hand V_BE sums.
VCE_TOLERANCE_V = 0.05

# npn13G2 is a subcircuit; its currents are those of the VBIC device Qnpn13G2 inside it
# (sg13g2_hbt_mod.lib), read as @q.xdut.<instance>.qnpn13g2[ic].
INNER_DEVICE = "qnpn13g2"
SUPPLY = "i(vdd)"
DIGITS = {"dB": 3, "mA": 4, "V": 3}


class ExplainError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    corner: str
    name: str
    unit: str
    predicted: float
    simulated: float
    tolerance: float
    relative: bool = False

    def __post_init__(self):
        if not all(math.isfinite(v) for v in (self.predicted, self.simulated, self.tolerance)):
            raise ExplainError("%s %s: a value is not a finite number" % (self.corner, self.name))
        if self.relative and self.simulated <= 0:
            raise ExplainError("%s %s: simulated %g %s, no base for a relative difference"
                               % (self.corner, self.name, self.simulated, self.unit))

    @property
    def difference(self):
        if self.relative:
            return (self.predicted - self.simulated) / self.simulated
        return self.predicted - self.simulated

    @property
    def within(self):
        return abs(self.difference) <= self.tolerance

    @property
    def share(self):
        return abs(self.difference) / self.tolerance

    def line(self):
        digits = DIGITS.get(self.unit, 4)
        if self.relative:
            difference = "%+.1f %%" % (100 * self.difference)
            tolerance = "%g %%" % (100 * self.tolerance)
        else:
            difference = "%+.*f %s" % (digits, self.difference, self.unit)
            tolerance = "%g %s" % (self.tolerance, self.unit)
        return ("%s %s: predicted %.*f %s, simulated %.*f %s, difference %s, tolerance %s: %s"
                % (self.corner, self.name, digits, self.predicted, self.unit, digits,
                   self.simulated, self.unit, difference, tolerance,
                   "within" if self.within else "OUTSIDE"))


@dataclass(frozen=True)
class Unit:
    name: str
    device: str
    group: str
    collector: str
    emitter: str

    @property
    def current(self):
        return "@q.xdut.x%s.%s[ic]" % (self.name.lower(), INNER_DEVICE)


@dataclass(frozen=True)
class OpPoint:
    ic_a: dict
    vce_v: dict
    supply_a: float


def worst(figures):
    if not figures:
        raise ExplainError("no figures to compare")
    return max(figures, key=lambda figure: figure.share)


# SIGNOFF'S GAIN

def read_report(report_json):
    try:
        with open(report_json) as fh:
            report = json.load(fh)
    except FileNotFoundError:
        raise ExplainError("%s: no such file; run `make signoff`" % report_json) from None
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ExplainError("%s: garbled: %s" % (report_json, exc)) from None
    if not isinstance(report, dict):
        raise ExplainError("%s: garbled: not a JSON object" % report_json)
    return report


def check_inputs(report_json, root, rels):
    """Refuse a report that signoff made from another netlist or bench than the ones here."""
    inputs = read_report(report_json).get("inputs")
    if not isinstance(inputs, dict):
        raise ExplainError("%s: no inputs" % report_json)
    for rel in rels:
        if rel not in inputs:
            raise ExplainError("%s: no input %s" % (report_json, rel))
        try:
            digest = hashlib.sha256(Path(root, rel).read_bytes()).hexdigest()
        except FileNotFoundError:
            raise ExplainError("%s: no such file" % Path(root, rel)) from None
        if inputs[rel] != digest:
            raise ExplainError("%s: made from another %s; run `make signoff`"
                               % (report_json, rel))


def signoff_gains(values_csv, report_json):
    """corner -> extracted gain from values.csv, once report.json's worst agrees with it."""
    gains = core.simulated(values_csv, GAIN_ROW)
    report = read_report(report_json)

    figures = report.get("figures")
    if not isinstance(figures, dict) or REPORT_GAIN not in figures:
        raise ExplainError("%s: no figures.%s" % (report_json, REPORT_GAIN))
    reported = figures[REPORT_GAIN]
    if isinstance(reported, bool) or not isinstance(reported, (int, float)) \
            or not math.isfinite(reported):
        raise ExplainError("%s: figures.%s = %r is not a number"
                           % (report_json, REPORT_GAIN, reported))
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise ExplainError("%s: no checks.spec" % report_json)

    least = min(gains, key=gains.get)
    if abs(reported - gains[least]) > REPORT_AGREEMENT_DB:
        raise ExplainError("%s: figures.%s = %g dB, but the least %s of %s is %g dB at %s"
                           % (report_json, REPORT_GAIN, reported, GAIN_ROW, values_csv,
                              gains[least], least))
    return gains


# THE SCHEMATIC'S OP

def netlist_units(netlist, record):
    """The npn13G2 units of the input pair and the quad, with their C and E nets in the deck."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise ExplainError("%s: no such file; run `make build`" % netlist) from None
    head = re.search(r"(?im)^\.subckt\s+%s\s+(.*)$" % CELL, text)
    if not head:
        raise ExplainError("%s: no .subckt %s" % (netlist, CELL))
    ports = tuple(head.group(1).upper().split())
    if ports != PORTS:
        raise ExplainError("%s: %s has ports %s, the deck expects %s"
                           % (netlist, CELL, " ".join(ports), " ".join(PORTS)))
    top = dict(zip(PORTS, TOP_NODES))

    def net(name):
        return top.get(name.upper(), "xdut." + name.lower())

    units = []
    for group in GROUPS:
        if group not in record.groups:
            raise ExplainError("%s: devices.%s: missing group" % (record.path, group))
        for name in record.groups[group].instances:
            match = re.search(r"(?im)^X%s\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\b" % name,
                              text)
            if not match:
                raise ExplainError("%s: no npn13G2 instance X%s" % (netlist, name))
            units.append(Unit(name, name.rstrip("ABCDEFGH"), group, net(match.group(1)),
                              net(match.group(3))))
    return units


def quantities(units):
    """What the .op prints: each unit's collector current, the C and E voltages, the supply."""
    nodes = sorted({node for unit in units for node in (unit.collector, unit.emitter)
                    if node != "0"})
    return [unit.current for unit in units] + ["v(%s)" % node for node in nodes] + [SUPPLY]


def cap_line(corner):
    section = "cap_%s" % corner.cap
    if section not in kit.lib_sections("cornerCAP.lib"):
        raise kit.KitError("cornerCAP.lib has no section %s (corner %s)" % (section, corner.name))
    return ".lib cornerCAP.lib %s" % section


def op_deck(corner, record, netlist, units):
    bias = record.bias
    lines = ["* explain %s: .op at %s (%s, %g C, %g V), LO at its crossing"
             % (CELL, corner.name, corner.process, corner.temp_c, corner.vdd_v),
             kit.library_line("npn13G2", corner),
             kit.library_line("rppd", corner),
             cap_line(corner),
             ".temp %g" % corner.temp_c,
             # From a cold start the op failed ("timestep too small") at tt with VB_LO 2.35 V
             # and RE 187 ohm; the tables' settings hold it.
             ".option gmin=1e-15 itl1=500",
             ".include %s" % os.path.abspath(netlist),
             "",
             "VDD vdd 0 %g" % corner.vdd_v,
             "VLOP lop 0 %g" % bias["vb_lo_v"],
             "VLON lon 0 %g" % bias["vb_lo_v"],
             "VRFP rfp 0 %g" % bias["vb_rf_v"],
             "VRFN rfn 0 %g" % bias["vb_rf_v"],
             "ITAIL tail 0 %gm" % bias["i_tail_ma"],
             "Xdut %s %s" % (" ".join(TOP_NODES), CELL),
             "",
             # At tt and ss_hot the self-heating npn13G2 makes ngspice report "temperature
             # limiting function received NaN" and step gmin; the op still converges, and a
             # test checks its currents by KCL.
             ".control",
             "op"]
    lines += ["print %s" % q for q in quantities(units)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_op(log, names, where):
    """name -> value of each `name = value` line the .op printed; each exactly once."""
    out = {}
    for name in names:
        hits = re.findall(r"(?im)^\s*%s\s*=\s*(.*?)\s*$" % re.escape(name), log)
        if len(hits) != 1:
            raise ExplainError("%s: %d lines of %s, not 1" % (where, len(hits), name))
        try:
            value = float(hits[0])
        except ValueError:
            raise ExplainError("%s: %s = %r is not a number" % (where, name, hits[0])) from None
        if not math.isfinite(value):
            raise ExplainError("%s: %s = %r" % (where, name, hits[0]))
        out[name] = value
    return out


def op_point(values, units):
    def voltage(node):
        return 0.0 if node == "0" else values["v(%s)" % node]

    return OpPoint({unit.name: values[unit.current] for unit in units},
                   {unit.name: voltage(unit.collector) - voltage(unit.emitter) for unit in units},
                   -values[SUPPLY])


def simulate(record, units, corner_names, netlist, work, limits=kit.LIMITS):
    """corner -> OpPoint of the schematic, one ngspice .op a corner."""
    corners = kit.corners(limits)
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise ExplainError("%s: no locked corner %s" % (limits, ", ".join(unknown)))
    jobs = [Job(name, op_deck(corners[name], record, netlist, units), os.path.join(work, name))
            for name in corner_names]
    logs = run_all(jobs)
    names = quantities(units)
    out = {}
    for job in jobs:
        values = parse_op(logs[job.name], names, os.path.join(job.folder, "run.log"))
        out[job.name] = op_point(values, units)
    return out


# BIAS_GEN ON ITS SCHEMATIC

# printed figure -> (leg of sizing/bias_gen.yaml, unit, scale from the record's SI value)
LEG_FIGURES = {"i_tail_ma": ("tail", "mA", 1e3), "dac_fs_ua": ("dac", "uA", 1e6),
               "cmref_drop_v": ("cmfb", "V", 1.0), "vblo_v": ("vb_lo", "V", 1.0),
               "vbrf_v": ("vb_rf", "V", 1.0)}
LEG_TOLERANCE = 0.10


def bias_deck(corner, bench, netlist):
    """The bias bench with what signoff would supply: the models, the corner and the cell."""
    with open(bench) as fh:
        title, rest = fh.read().split("\n", 1)
    head = [kit.library_line("sg13_hv_nmos", corner), kit.library_line("npn13G2", corner),
            kit.library_line("rppd", corner), cap_line(corner), ".temp %g" % corner.temp_c,
            ".param vdd=%g" % corner.vdd_v, ".include %s" % os.path.abspath(netlist)]
    return "%s\n%s\n%s" % (title, "\n".join(head), rest)


def bias_figures(logs, legs):
    """Figures of each leg: corner -> log of the bias bench; legs: sizing/bias_gen.yaml's."""
    figures = []
    for corner, log in logs.items():
        printed = parse_op(log, list(LEG_FIGURES), corner)
        for name, (leg, unit, scale) in LEG_FIGURES.items():
            if leg not in legs or corner not in legs[leg].get("values", {}):
                raise ExplainError("sizing/bias_gen.yaml has no %s value at %s" % (leg, corner))
            figures.append(Figure(corner, "%s leg" % leg, unit, legs[leg]["values"][corner] * scale,
                                  printed[name], LEG_TOLERANCE, relative=True))
    return figures


# START-UP

STARTUP_TOLERANCE = 0.20
STARTUP_LISTED = "sizer:startup_"


def startup_log(run_dir, corner):
    """The figures that lean_bias.startup printed in signoff's run of the startup bench."""
    path = Path(run_dir, corner, "post.log")
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ExplainError("%s: no such file; run `make signoff`" % path) from None


def startup_figures(logs, record):
    """Figures of the start-up: corner -> the bench's printed figures; record: sizing/
    bias_gen.yaml's startup section."""
    lines = record.get("lines") if isinstance(record, dict) else None
    if not lines or not isinstance(record.get("tail_ma"), dict):
        raise ExplainError("sizing/bias_gen.yaml: no startup lines or tail_ma")
    names = ["charge_%s_us" % line.lower() for line in lines] + ["tail_at_3v2_ma"]
    figures = []
    for corner, log in logs.items():
        printed = parse_op(log, names, corner)
        for line, entry in lines.items():
            if corner not in entry.get("charge_us", {}):
                raise ExplainError("sizing/bias_gen.yaml: no %s charge time at %s"
                                   % (line, corner))
            figures.append(Figure(corner, "start-up %s charge" % line, "us",
                                  entry["charge_us"][corner],
                                  printed["charge_%s_us" % line.lower()], STARTUP_TOLERANCE,
                                  relative=True))
        if corner not in record["tail_ma"]:
            raise ExplainError("sizing/bias_gen.yaml: no start-up tail at %s" % corner)
        figures.append(Figure(corner, "start-up tail at 3.2 V", "mA", record["tail_ma"][corner],
                              printed["tail_at_3v2_ma"], STARTUP_TOLERANCE, relative=True))
    return figures


def startup_key(figure):
    """The pending row that lists a start-up figure's miss."""
    words = figure.name.split()
    what = "tail_at_3v2" if words[1] == "tail" else "charge_%s" % words[1].lower()
    return "%s%s:%s" % (STARTUP_LISTED, what, figure.corner)


def listed_rows(pending):
    """Keys of signoff/pending's start-up rows."""
    try:
        with open(pending, encoding="utf-8") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise ExplainError("%s: no such file" % pending) from None
    return {line.split()[0] for line in text.splitlines()
            if line.startswith(STARTUP_LISTED) and not line.startswith("sizer:*")}


def split_listed(figures, listed):
    """(figures that gate, lines for the listed ones); a listed row of a compared corner whose
    figure is within, or that names no figure, is an error: the row must go."""
    keys = {startup_key(figure): figure for figure in figures
            if figure.name.startswith("start-up")}
    corners = {figure.corner for figure in figures}
    stale = sorted(key for key in listed if key.rsplit(":", 1)[-1] in corners
                   and (key not in keys or keys[key].within))
    if stale:
        raise ExplainError("signoff/pending lists %s, but %s within or not compared; remove "
                           "the row" % (", ".join(stale),
                                        "it is" if len(stale) == 1 else "they are"))
    gating, notes = [], []
    for figure in figures:
        if figure.name.startswith("start-up") and startup_key(figure) in listed:
            notes.append("%s (listed: %s)" % (figure.line(), startup_key(figure)))
        else:
            gating.append(figure)
    return gating, notes


# PREDICTION BESIDE SIMULATION

def corner_figures(corner, point, gain_db, op, units, extracted=None):
    figures = [Figure(corner, "gain", "dB", point.gain_db, gain_db, GAIN_TOLERANCE_DB)]
    if extracted is not None:
        figures.append(Figure(corner, "gain with the extracted wiring", "dB", extracted.gain_db,
                              gain_db, EXTRACTED_TOLERANCE_DB))
    predicted_ic = {"input": point.ic_input_a, "quad": point.ic_quad_a}
    predicted_vce = {"input": point.vce_input_v, "quad": point.vce_quad_v}

    devices = {}
    for unit in units:
        devices.setdefault((unit.device, unit.group), []).append(unit.name)
    for (device, group), names in devices.items():
        figures.append(Figure(corner, "%s Ic" % device, "mA", predicted_ic[group] * 1e3,
                              sum(op.ic_a[name] for name in names) * 1e3, CURRENT_TOLERANCE,
                              relative=True))

    for unit in units:
        figures.append(Figure(corner, "%s V_CE" % unit.name, "V", predicted_vce[unit.group],
                              op.vce_v[unit.name], VCE_TOLERANCE_V))
    return figures


def plot_gains(rows, path):
    """Bars of predicted and simulated gain a corner; rows: corner -> (predicted, predicted
    with the extracted wiring, simulated)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(rows)
    x = range(len(names))
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.bar([i - 0.27 for i in x], [rows[name][0] for name in names], 0.27,
           yerr=GAIN_TOLERANCE_DB, capsize=6, label="predicted, +/- %g dB" % GAIN_TOLERANCE_DB)
    ax.bar([i for i in x], [rows[name][1] for name in names], 0.27,
           yerr=EXTRACTED_TOLERANCE_DB, capsize=6,
           label="predicted with the extracted wiring, +/- %g dB" % EXTRACTED_TOLERANCE_DB)
    ax.bar([i + 0.27 for i in x], [rows[name][2] for name in names], 0.27,
           label="signoff, extracted")
    ax.set_xticks(list(x), names)
    ax.set_ylabel("conversion gain (dB)")
    ax.set_title("%s: hand prediction against signoff" % CELL)
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def command(args):
    if args.cell != "mixer":
        raise ExplainError("explain knows mixer only, not %r" % args.cell)
    root = Path(args.root)
    record = sizing.load(root / "sizing" / ("%s.yaml" % CELL))
    if record.cell != CELL:
        raise ExplainError("%s: cell: %r is not %r" % (record.path, record.cell, CELL))
    limits = root / args.limits
    locked = kit.corners(limits)
    names = [name for name in args.corners.split(",") if name] if args.corners else list(locked)
    unknown = [name for name in names if name not in locked]
    if not names or unknown:
        raise ExplainError("%s: no locked corner %s" % (limits, ", ".join(unknown) or "given"))

    gains = signoff_gains(root / args.values, root / args.report)
    check_inputs(root / args.report, root, (args.bench, args.netlist))
    missing = [name for name in names if name not in gains]
    if missing:
        raise ExplainError("%s: no %s at %s" % (root / args.values, GAIN_ROW, ", ".join(missing)))
    a_lo = core.bench_lo(root / args.bench)
    points = {name: core.operating_point(record, name, a_lo, root / args.tables, limits)
              for name in names}
    extracted = wiring.read(root / args.extracted)
    f_rf = core.bench_param(root / args.bench, "f_rf")
    wired = {name: core.operating_point(record, name, a_lo, root / args.tables, limits,
                                        extracted, f_rf) for name in names}

    netlist = root / args.netlist
    units = netlist_units(netlist, record)
    ops = simulate(record, units, names, netlist, root / args.work, limits)

    figures = []
    for name in names:
        figures += corner_figures(name, points[name], gains[name], ops[name], units,
                                  wired[name])
    with open(root / "sizing" / "bias_gen.yaml") as fh:
        legs = yaml.safe_load(fh)["legs"]
    jobs = [Job("bias_" + name, bias_deck(locked[name], root / args.bias_bench,
                                          root / args.bias_netlist),
                os.path.join(root / args.work, "bias_" + name)) for name in names]
    logs = run_all(jobs)
    figures += bias_figures({name: logs["bias_" + name] for name in names}, legs)
    check_inputs(root / args.report, root, (args.startup_bench,))
    with open(root / "sizing" / "bias_gen.yaml") as fh:
        startup = yaml.safe_load(fh).get("startup")
    figures += startup_figures({name: startup_log(root / args.startup, name) for name in names},
                               startup)
    figures, listed = split_listed(figures, listed_rows(root / args.pending))
    for figure in figures:
        print(figure.line())
    for line in listed:
        print(line)
    png = plot_gains({name: (points[name].gain_db, wired[name].gain_db, gains[name])
                      for name in names}, root / args.png)
    print("explain mixer: drew %s" % png)

    top = worst(figures)
    print("worst: %s %s at %.2f of its tolerance" % (top.corner, top.name, top.share))
    outside = [figure for figure in figures if not figure.within]
    if outside:
        print("explain mixer: %d of %d figures OUTSIDE: %s"
              % (len(outside), len(figures),
                 ", ".join("%s %s" % (figure.corner, figure.name) for figure in outside)))
        return 1
    print("explain mixer: all %d figures within%s"
          % (len(figures), "; %d outside and listed in %s" % (len(listed), args.pending)
             if listed else ""))
    return 0
