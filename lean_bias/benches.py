"""Readers of the project's ngspice bench decks and run logs.

- deck_params: the `.param name = value` lines of a deck, as numbers.
- check_bias: a bench's bias parameters against the sizing record's bias.
- data_rows: the time points of a transient, from an ngspice log.
- ms_per_point: a run's wall time over its time points.
- spiceinit: the kit's .spiceinit in a run folder, with one ngspice thread.
"""
import os
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.I)

# bench parameter -> (sizing record bias key, scale from the record's unit to SI)
BIAS = {"vb_lo": ("vb_lo_v", 1.0), "vb_rf": ("vb_rf_v", 1.0), "i_tail": ("i_tail_ma", 1e-3)}


class BenchError(ValueError):
    """A deck or log this reader can't use."""


def number(text):
    """An ngspice number with an optional scale suffix: '2.0m' -> 0.002, '1.0Meg' -> 1e6."""
    m = NUMBER.match(text.strip())
    if not m:
        raise BenchError("not a number: %r" % text)
    value = float(m.group(1))
    if m.group(2):
        value *= SUFFIX[m.group(2).lower()]
    return value


def deck_params(text):
    """name -> value of every `.param name = number` line; expressions are left out."""
    out = {}
    for i, line in enumerate(text.splitlines(), 1):
        m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if not m:
            continue
        name, value = m.group(1).lower(), m.group(2)
        if value.startswith("{") or value.startswith("'"):
            continue
        if name in out:
            raise BenchError("line %d: .param %s given twice" % (i, name))
        try:
            out[name] = number(value)
        except BenchError as exc:
            raise BenchError("line %d: .param %s: %s" % (i, name, exc))
    return out


def check_bias(deck_text, record, rel_tol=1e-9):
    """Every bias parameter of BIAS must be in the deck and equal the record's value."""
    params = deck_params(deck_text)
    for name, (key, scale) in BIAS.items():
        if name not in params:
            raise BenchError(".param %s is missing" % name)
        if key not in record.bias:
            raise BenchError("the sizing record has no bias.%s" % key)
        want = record.bias[key] * scale
        got = params[name]
        if abs(got - want) > rel_tol * max(abs(want), 1e-30):
            raise BenchError(".param %s = %g, the sizing record's bias.%s gives %g"
                             % (name, got, key, want))
    return params


def data_rows(log_text):
    """The time points of the one transient of an ngspice log ('No. of Data Rows : N')."""
    rows = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log_text)
    if len(rows) != 1:
        raise BenchError("%d 'No. of Data Rows' lines, not 1" % len(rows))
    n = int(rows[0])
    if n <= 0:
        raise BenchError("no time points")
    return n


def ms_per_point(seconds, points):
    if points <= 0 or seconds <= 0:
        raise BenchError("need positive time and points, got %r s, %r points" % (seconds, points))
    return 1000.0 * seconds / points


def spiceinit(folder):
    """Write the kit's ngspice .spiceinit into `folder`, set to one thread a run; returns the
    environment for ngspice (PDK=ihp-sg13g2, one OpenMP thread)."""
    src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "ngspice", ".spiceinit")
    with open(src) as fh, open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(fh.read() + "\nset num_threads=1\n")
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
