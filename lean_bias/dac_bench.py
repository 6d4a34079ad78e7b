import math
import os
import sys

import yaml

CODES = 15
STATES = 2 * (CODES + 1)    # -15 .. -0 and +0 .. +15
ON_CODE = 1e-3              # a sweep point within this of an integer is a code state
LEVEL = 0.01                # a digital line within 1 % of VDD or VSS
COLUMNS = ("v-sweep", "i_outp", "i_outn", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)")
RECORD = "sizing/dac.yaml"


class DacBenchError(ValueError):
    pass


# READERS

def read_codes(path):
    """{sweep index k: row} of the code states in the sweep file, every column checked."""
    try:
        with open(path, encoding="utf-8") as fh:
            lines = [line.split() for line in fh if line.strip()]
    except FileNotFoundError:
        raise DacBenchError("%s: no such file" % path) from None
    except (OSError, UnicodeDecodeError) as exc:
        raise DacBenchError("%s: unreadable: %s" % (path, exc)) from None
    if not lines:
        raise DacBenchError("%s: empty" % path)
    if tuple(lines[0]) != COLUMNS:
        raise DacBenchError("%s: columns %s, not %s" % (path, " ".join(lines[0]),
                                                       " ".join(COLUMNS)))
    states = {}
    for n, row in enumerate(lines[1:], 2):
        if len(row) != len(COLUMNS):
            raise DacBenchError("%s: line %d has %d fields, not %d"
                                % (path, n, len(row), len(COLUMNS)))
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise DacBenchError("%s: line %d: not a number: %s" % (path, n, " ".join(row))) \
                from None
        if not all(math.isfinite(v) for v in values):
            raise DacBenchError("%s: line %d: not finite: %s" % (path, n, " ".join(row)))
        k = round(values[0])
        if abs(values[0] - k) > ON_CODE:
            continue
        if not 0 <= k < STATES:
            raise DacBenchError("%s: line %d: code state %d is outside 0..%d"
                                % (path, n, k, STATES - 1))
        if k in states:
            raise DacBenchError("%s: line %d: code state %d twice" % (path, n, k))
        states[k] = dict(zip(COLUMNS, values))
    missing = sorted(set(range(STATES)) - set(states))
    if missing:
        raise DacBenchError("%s: no point at code state(s) %s"
                            % (path, ", ".join(str(k) for k in missing)))
    return states


def state_code(k):
    """(sign, magnitude) of sweep state k: D4 high (sign -1) below 16."""
    return (-1, CODES - k) if k <= CODES else (1, k - CODES - 1)


def check_levels(states, vdd):
    """Each state's D4..D0 at the levels of its code; a deck whose lines are wrong fails."""
    for k, row in sorted(states.items()):
        sign, magnitude = state_code(k)
        want = {"v(d4)": sign < 0}
        want.update({"v(d%d)" % b: bool(magnitude >> b & 1) for b in range(4)})
        for name, high in want.items():
            if abs(row[name] - (vdd if high else 0.0)) > LEVEL * vdd:
                raise DacBenchError("code %s%d: %s is %.4g V, not %s" % (
                    "-" if sign < 0 else "+", magnitude, name, row[name],
                    "VDD" if high else "VSS"))


def predicted_full_scale(record, corner):
    """The full scale in uA that `size bias` predicts for the dac cell at a corner."""
    try:
        with open(record, encoding="utf-8") as fh:
            data = yaml.safe_load(fh)
    except FileNotFoundError:
        raise DacBenchError("%s: no such file" % record) from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as exc:
        raise DacBenchError("%s: garbled: %s" % (record, " ".join(str(exc).split()))) from None
    try:
        value = data["predicted"][corner]["full_scale_ua"]
    except (KeyError, TypeError):
        raise DacBenchError("%s: no predicted full_scale_ua at %s" % (record, corner)) from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise DacBenchError("%s: predicted full_scale_ua at %s is %r" % (record, corner, value))
    return float(value)


# FIGURES

def differential(states):
    """code -> I_OUTP - I_OUTN in A over the 31 codes, with -0 and +0 kept apart as '-0'
    and '+0'."""
    out = {}
    for k, row in states.items():
        sign, magnitude = state_code(k)
        key = ("-0" if sign < 0 else "+0") if magnitude == 0 else sign * magnitude
        out[key] = row["i_outp"] - row["i_outn"]
    return out


def steps(diff):
    """The 30 steps from -15 to +15, through -0 on the negative side and +0 on the positive."""
    order = [-m for m in range(CODES, 0, -1)]
    path = [diff[c] for c in order] + [diff["-0"]]
    out = [b - a for a, b in zip(path, path[1:])]
    path = [diff["+0"]] + [diff[m] for m in range(1, CODES + 1)]
    out += [b - a for a, b in zip(path, path[1:])]
    return out


def figures(states, predicted_ua):
    diff = differential(states)
    span = diff[CODES] - diff[-CODES]
    if span == 0:
        raise DacBenchError("the differential current is the same at -15 and +15")
    unit = span / (2 * CODES)
    moves = steps(diff)
    sense = 1.0 if span > 0 else -1.0
    least = min(sense * s for s in moves)
    monotonic = all(s > 0 for s in moves) or all(s < 0 for s in moves)
    full = abs(span) / 2
    leak = {}
    for k, row in states.items():
        sign, magnitude = state_code(k)
        if magnitude == 0:
            leak["leak_%s0_na" % ("m" if sign < 0 else "p")] = \
                (abs(row["i_outp"]) + abs(row["i_outn"])) * 1e9
    return {"unit_ua": abs(unit) * 1e6, "full_scale_ua": full * 1e6,
            "fs_error_pct": (full * 1e6 - predicted_ua) / predicted_ua * 100,
            "monotonic": 1 if monotonic else 0, "min_step_lsb": least / abs(unit),
            "leak_p0_na": leak["leak_p0_na"], "leak_m0_na": leak["leak_m0_na"]}


def table(states):
    lines = ["code    I_OUTP uA   I_OUTN uA   differential uA"]
    for k in range(STATES):
        sign, magnitude = state_code(k)
        row = states[k]
        lines.append("%s%-5d %10.4f  %10.4f  %+12.4f" % (
            "-" if sign < 0 else "+", magnitude, row["i_outp"] * 1e6, row["i_outn"] * 1e6,
            (row["i_outp"] - row["i_outn"]) * 1e6))
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    record = argv[1] if len(argv) > 1 else RECORD
    if not run_dir:
        print("dac_cell: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise DacBenchError("SIGNOFF_CORNER is not set")
        try:
            vdd = float(os.environ.get("SIGNOFF_VDD", ""))
        except ValueError:
            raise DacBenchError("SIGNOFF_VDD is not a number: %r"
                                % os.environ.get("SIGNOFF_VDD")) from None
        states = read_codes(os.path.join(run_dir, "dac_codes.txt"))
        check_levels(states, vdd)
        out = figures(states, predicted_full_scale(record, corner))
    except DacBenchError as exc:
        print("dac_cell: %s" % exc, file=sys.stderr)
        return 1
    for line in table(states):
        print("* %s" % line)
    for name, value in out.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
