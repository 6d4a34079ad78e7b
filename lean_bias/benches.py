"""Readers of the project's ngspice bench decks and run logs.

- deck_params: the `.param name = value` lines of a deck, as numbers.
- check_bias: a bench's bias parameters against the sizing record's bias.
- set_bias: a deck with its written bias block replaced.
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
BIAS = {"vb_lo": ("vb_lo_v", 1.0), "vb_rf": ("vb_rf_v", 1.0), "i_tail": ("i_tail_ma", 1e-3),
        "a_lo": ("lo_peak_v", 1.0)}

# Lines around the bias that `lean-bias size mixer` writes
BIAS_BEGIN = "* bias written by `lean-bias size mixer"
BIAS_BEGIN_BIAS_GEN = "* bias written by `lean-bias size bias"
BIAS_END = "* end of the written bias"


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


def bias_block(params, spec_path, begin=BIAS_BEGIN, options=""):
    """The written bias of a deck: the marker lines around one .param line a parameter."""
    lines = ["%s --spec %s%s`; change the spec, not these lines" % (begin, spec_path, options)]
    lines += [".param %s = %s" % item for item in params.items()]
    lines.append(BIAS_END)
    return "\n".join(lines) + "\n"


def bias_span(text, path="<deck>", begin=BIAS_BEGIN):
    """Indexes of the begin and BIAS_END lines of a deck (from 0)."""
    lines = text.splitlines()
    begins = [i for i, line in enumerate(lines) if line.startswith(begin)]
    ends = [i for i, line in enumerate(lines) if line.rstrip() == BIAS_END]
    if len(begins) != 1 or len(ends) != 1:
        raise BenchError("%s: needs one line starting %r and one line %r, has %d and %d"
                         % (path, begin, BIAS_END, len(begins), len(ends)))
    if ends[0] < begins[0]:
        raise BenchError("%s: line %d %r comes before line %d, the start of the written bias"
                         % (path, ends[0] + 1, BIAS_END, begins[0] + 1))
    return begins[0], ends[0]


def set_bias(text, block, path="<deck>", marker=BIAS_BEGIN):
    """`text` with the lines from the marker to BIAS_END replaced by `block`; every other
    byte is kept."""
    begin, end = bias_span(text, path, marker)
    lines = text.splitlines(keepends=True)
    return "".join(lines[:begin]) + block + "".join(lines[end + 1:])


def instantiates(text, cell):
    """Whether a deck has an X line whose subcircuit is `cell`."""
    return re.search(r"^\s*X\S*\s.*\s%s\s*$" % re.escape(cell), text, re.I | re.M) is not None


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
