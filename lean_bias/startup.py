import math
import os
import re
import sys

import yaml

SETTLE = 0.01       # a leg is settled within 1 % of its final value
RUNNING = 0.10      # its final value within 10 % of size bias's, or the cell is not running
HOLD = 1.0 / 3      # and within 1 % over at least this share of the run, at its end
CHARGED = 0.10      # a line charges from 10 to 90 % of its level
TAIL_CHECK_V = 3.2  # the tail must be up before VDD passes this (design review R21)

# what each column measures: "sink" a current into the cell, "drop" a voltage under VDD,
# "level" a voltage over VSS
LEGS = {"tail": ("i(vmt)", "sink"), "dac": ("i(vrepi)", "sink"), "cmfb": ("cmref", "drop"),
        "vb_lo": ("vblo", "level"), "vb_rf": ("vbrf", "level")}
REFERENCE = ("i(vcmi)", "sink")
# filtered lines; those with their cap to VDD count their level from VDD
LINES = {"xbias.ntf": "level", "xbias.glf": "level", "xbias.grf": "level", "dacg": "drop",
         "cmref": "drop", "xbias.pgf": "drop"}
CONTROL = ("xbias.en", "xbias.eb")
RECORD = "sizing/bias_gen.yaml"


class StartupError(ValueError):
    pass


# READERS

def read_table(path):
    """Column name -> list of floats of a transient's ngspice wrdata file written with
    wr_singlescale and wr_vecnames; names normalised (v(x) and x alike to x, x#branch to
    i(x)); the first column is time."""
    try:
        with open(path, encoding="utf-8") as fh:
            lines = [line.split() for line in fh if line.strip()]
    except FileNotFoundError:
        raise StartupError("%s: no such file" % path) from None
    except (OSError, UnicodeDecodeError) as exc:
        raise StartupError("%s: unreadable: %s" % (path, exc)) from None
    if len(lines) < 2:
        raise StartupError("%s: no data under the header" % path)
    names = [column_name(name) for name in lines[0]]
    if names[0] != "time":
        raise StartupError("%s: the first column is %s, not time" % (path, names[0]))
    if len(set(names)) != len(names):
        raise StartupError("%s: a column is named twice" % path)
    columns = {name: [] for name in names}
    for k, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise StartupError("%s: line %d has %d fields, the header %d"
                               % (path, k, len(row), len(names)))
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise StartupError("%s: line %d: %r is not a number" % (path, k, field)) from None
            if not math.isfinite(value):
                raise StartupError("%s: line %d: %r is not finite" % (path, k, field))
            columns[name].append(value)
    return columns


def column_name(name):
    name = name.lower()
    m = re.fullmatch(r"v\((.+)\)", name)
    if m:
        return m.group(1)
    m = re.fullmatch(r"(.+)#branch", name)
    if m:
        return "i(%s)" % m.group(1)
    return name


def npn_devices(netlist_path):
    """(name, C net, E net) of every npn13G2 of a schematic netlist's one subcircuit, and its
    (cell, ports)."""
    try:
        with open(netlist_path, encoding="utf-8") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise StartupError("%s: no such file" % netlist_path) from None
    heads = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.I | re.M)
    if len(heads) != 1:
        raise StartupError("%s: needs one .subckt, has %d" % (netlist_path, len(heads)))
    cell, ports = heads[0][0], heads[0][1].split()
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2":
            devices.append((fields[0][1:].lower(), fields[1].lower(), fields[3].lower()))
    if not devices:
        raise StartupError("%s: no npn13G2" % netlist_path)
    return cell.lower(), [p.lower() for p in ports], devices


def instance_nodes(deck_text, cell):
    """(instance name, cell port -> deck node) of the deck's one instance of `cell`."""
    found = [line.split() for line in deck_text.splitlines()
             if line.strip() and line.split()[0][0] in "xX" and line.split()[-1].lower() == cell]
    if len(found) != 1:
        raise StartupError("the deck needs one instance of %s, has %d" % (cell, len(found)))
    return found[0][0].lower(), found[0][1:-1]


def node_of(net, inst, ports, nodes):
    """The deck's name of a cell net: a port through the instance, an inner net as inst.net."""
    if net in ("vss", "0"):
        return "0"
    if net in ports:
        node = nodes[ports.index(net)].lower()
        return node
    return "%s.%s" % (inst, net)


# MEASURES

def series(columns, name):
    if name not in columns:
        raise StartupError("no column %s in the run's data" % name)
    return columns[name]


def quantity(columns, name, how):
    """A column as LEGS and LINES read it: a sink current positive, a drop from VDD."""
    data = series(columns, name)
    if how == "sink":
        return [-v for v in data]
    if how == "drop":
        return [a - b for a, b in zip(series(columns, "vdd"), data)]
    return list(data)


def settle_time(times, values, final, tol=SETTLE):
    """The time after which `values` stays within tol of `final` to the end, or None when its
    last point is outside or `final` is 0."""
    if final == 0:
        return None
    outside = [abs(v / final - 1.0) > tol for v in values]
    if outside[-1]:
        return None
    last = max((k for k, out in enumerate(outside) if out), default=-1)
    return times[last + 1] if last + 1 < len(times) else times[-1]


def first_within(times, values, final, tol):
    """The first time `values` comes within tol of `final`, or None."""
    for t, v in zip(times, values):
        if abs(v / final - 1.0) <= tol:
            return t
    return None


def crossing(times, values, level):
    """The first time `values` rises through `level`, linearly between points; None if never."""
    for k in range(1, len(values)):
        if values[k - 1] < level <= values[k]:
            a, b = values[k - 1], values[k]
            return times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1])
    return None


def peak(times, values):
    """(largest value, its time); the first of equals."""
    best = 0
    for k in range(1, len(values)):
        if values[k] > values[best]:
            best = k
    return values[best], times[best]


def figures(tran, npns, expected):
    """name -> number of the start-up run, and the lines that say what never settled.
    npns: (label, C column, E column) of every npn13G2; expected: leg -> size bias's value at
    the corner, in the sign and unit of LEGS. Each leg's final value is its last point."""
    times = tran.get("time")
    if not times:
        raise StartupError("no time column in the run's data")
    missing = [leg for leg in LEGS if leg not in expected]
    if missing:
        raise StartupError("no expected value of %s" % ", ".join(missing))
    out, notes = {}, []
    worst = None
    for label, c, e in npns:
        vc = series(tran, c)
        ve = series(tran, e) if e != "0" else [0.0] * len(times)
        vce, t = peak(times, [a - b for a, b in zip(vc, ve)])
        out["vce_%s_v" % label] = vce
        out["vce_%s_us" % label] = t * 1e6
        if worst is None or vce > worst[0]:
            worst = (vce, t)
    out["vce_max_v"], out["vce_max_us"] = worst[0], worst[1] * 1e6

    settled = True
    for leg, (name, how) in list(LEGS.items()) + [("reference", REFERENCE)]:
        data = quantity(tran, name, how)
        final = data[-1]
        if leg in expected:
            off = final / expected[leg] - 1.0
            out["run_%s_pct" % leg] = 100.0 * off
            if abs(off) > RUNNING:
                settled = False
                notes.append("%s ends at %.4g, %+.1f %% from size bias's %.4g: not running"
                             % (leg, final, 100 * off, expected[leg]))
        t = settle_time(times, data, final)
        if t is None:
            settled = False
            notes.append("%s never within %g %% of its final value %.4g"
                         % (leg, 100 * SETTLE, final))
            t = times[-1]
        elif t > times[-1] - HOLD * (times[-1] - times[0]):
            settled = False
            notes.append("%s within %g %% of its final value only from %.3g us, in the run's "
                         "last %.0f %%: still moving" % (leg, 100 * SETTLE, t * 1e6, 100 * HOLD))
        out["t_%s_us" % leg] = t * 1e6
    out["t_start_us"] = max(out["t_%s_us" % leg] for leg in LEGS)
    out["ref_settle_us"] = out.pop("t_reference_us")
    out["legs_settled"] = 1 if settled else 0

    for line, how in LINES.items():
        level = quantity(tran, line, how)
        final = level[-1]
        low, high = (crossing(times, level, share * final) for share in (CHARGED, 1 - CHARGED))
        key = "charge_%s_us" % line.split(".")[-1]
        if low is None or high is None:
            notes.append("%s never through %g to %g %% of its level"
                         % (line, 100 * CHARGED, 100 * (1 - CHARGED)))
            low, high = 0.0, times[-1]
        out[key] = (high - low) * 1e6

    t_check = crossing(times, series(tran, "vdd"), TAIL_CHECK_V)
    if t_check is None:
        raise StartupError("VDD never passes %.1f V" % TAIL_CHECK_V)
    tail = quantity(tran, *LEGS["tail"])
    k = next(i for i, t in enumerate(times) if t >= t_check)
    out["tail_at_3v2_ma"] = 1e3 * tail[k]
    for name in CONTROL:
        out["%s_end_v" % name.split(".")[-1]] = series(tran, name)[-1]
    out["points"] = len(times)
    return out, notes


def npn_columns(deck_text, netlists):
    """(label, C column, E column) of every npn13G2 of the cells, through the deck's instances."""
    out = []
    for path in netlists:
        cell, ports, devices = npn_devices(path)
        inst, nodes = instance_nodes(deck_text, cell)
        if len(nodes) != len(ports):
            raise StartupError("%s: %d nodes for %d ports of %s" % (inst, len(nodes), len(ports),
                                                                   cell))
        short = inst[1:]
        for name, c, e in devices:
            if c == e:
                continue            # a dummy: every pin on one net
            out.append(("%s_%s" % (short, name),
                        node_of(c, inst, ports, nodes), node_of(e, inst, ports, nodes)))
    return out


def expected_values(record_path, corner):
    """leg -> size bias's value at the corner, from the sizing record."""
    try:
        with open(record_path, encoding="utf-8") as fh:
            legs = yaml.safe_load(fh)["legs"]
    except FileNotFoundError:
        raise StartupError("%s: no such file" % record_path) from None
    except (yaml.YAMLError, KeyError, TypeError) as exc:
        raise StartupError("%s: no legs: %s" % (record_path, exc)) from None
    out = {}
    for leg in LEGS:
        try:
            out[leg] = float(legs[leg]["values"][corner])
        except (KeyError, TypeError, ValueError):
            raise StartupError("%s: no %s value at %s" % (record_path, leg, corner)) from None
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("startup: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    deck = argv[1] if len(argv) > 1 else "benches/startup.sp"
    netlists = argv[2:] or ["build/netlist/bias_gen.spice", "build/netlist/gilbert_core.spice"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        if not corner:
            raise StartupError("SIGNOFF_CORNER is not set")
        expected = expected_values(RECORD, corner)
        with open(deck, encoding="utf-8") as fh:
            deck_text = fh.read()
        npns = npn_columns(deck_text, netlists)
        tran = read_table(os.path.join(run_dir, "startup_tran.txt"))
        out, notes = figures(tran, npns, expected)
    except (StartupError, OSError) as exc:
        print("startup: %s" % exc, file=sys.stderr)
        return 1
    for line in notes:
        print("* %s" % line)
    for name, value in out.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
