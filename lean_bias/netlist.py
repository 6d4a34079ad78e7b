"""CDL for the kit's KLayout LVS, written from the SPICE netlist that xschem writes.

    python -m lean_bias.netlist build/netlist/gilbert_core.spice build/netlist/gilbert_core.cdl

The kit's symbols give a CDL that its own LVS deck (0.3.0) does not read as drawn: npn13G2
is written `m=Nx` where the deck extracts `Nx=.. m=..`, and rppd carries an unevaluated
expr_eng(...) value. This writer turns each kit subcircuit call into the device line that the
deck's reader takes:

    XQ1A c b e s npn13G2 Nx=2            -> Q1A c b e s npn13G2 le=900e-9 we=70e-9 Nx=2 m=1
    XRL1 p m body rppd w=.. l=.. m=1 b=0 -> RL1 p m body rppd w=.. l=.. b=0 m=1
    XC1 a b cap_cmim w=.. l=.. m=1       -> C1 a b cap_cmim w=.. l=.. m=1
    XMP1 d g s b sg13_hv_pmos w=.. l=.. ng=.. m=1 -> MP1 d g s b sg13_hv_pmos w=.. l=.. ng=.. m=1

Every other line is kept as it is.
"""
import re
import sys

# kit model -> (device letter, terminal count, parameters in CDL order, fixed parameters)
KIT = {
    "npn13G2": ("Q", 4, ["Nx", "m"], "le=900e-9 we=70e-9"),
    "rppd": ("R", 3, ["w", "l", "b", "m"], ""),
    "cap_cmim": ("C", 2, ["w", "l", "m"], ""),
    "sg13_hv_nmos": ("M", 4, ["w", "l", "ng", "m"], ""),
    "sg13_hv_pmos": ("M", 4, ["w", "l", "ng", "m"], ""),
}
DEFAULTS = {"m": "1", "b": "0", "Nx": "1"}
DEFAULTS["ng"] = "1"
REQUIRED = {"npn13G2": ["Nx"], "rppd": ["w", "l"], "cap_cmim": ["w", "l"],
            "sg13_hv_nmos": ["w", "l"], "sg13_hv_pmos": ["w", "l"]}


class NetlistError(ValueError):
    """A netlist this writer can't read."""


def _join_continuations(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _device(line, lineno):
    fields = line.split()
    params = {}
    pos = []
    for f in fields[1:]:
        if "=" in f:
            k, _, v = f.partition("=")
            if not k or not v:
                raise NetlistError("line %d: garbled parameter %r" % (lineno, f))
            params[k] = v
        else:
            pos.append(f)
    if not pos or pos[-1] not in KIT:
        return None
    model = pos[-1]
    letter, nterm, order, fixed = KIT[model]
    nodes = pos[:-1]
    if len(nodes) != nterm:
        raise NetlistError("line %d: %s %s has %d terminals, not %d"
                           % (lineno, fields[0], model, len(nodes), nterm))
    for key in REQUIRED[model]:
        if key not in params:
            raise NetlistError("line %d: %s %s has no %s" % (lineno, fields[0], model, key))
    unknown = set(params) - set(order)
    if unknown:
        raise NetlistError("line %d: %s %s: unknown parameter %s"
                           % (lineno, fields[0], model, ", ".join(sorted(unknown))))
    name = fields[0][1:]
    if not name:
        raise NetlistError("line %d: instance with no name" % lineno)
    if name[0].upper() != letter:
        name = letter + name
    values = " ".join("%s=%s" % (k, params.get(k, DEFAULTS.get(k))) for k in order)
    out = [name] + nodes + [model]
    if fixed:
        out.append(fixed)
    out.append(values)
    return " ".join(out)


def cdl(spice_text):
    """The CDL text for a SPICE netlist text; raises NetlistError on a netlist it can't read."""
    lines = _join_continuations(spice_text)
    if not any(re.match(r"\s*\.subckt\s+\S+", l, re.I) for l in lines):
        raise NetlistError("no .subckt line")
    if not any(re.match(r"\s*\.ends\b", l, re.I) for l in lines):
        raise NetlistError("no .ends line")
    out = []
    for i, line in enumerate(lines, 1):
        if line[:1] in ("X", "x"):
            dev = _device(line, i)
            out.append(dev if dev is not None else line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m lean_bias.netlist IN.spice OUT.cdl", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as fh:
            text = cdl(fh.read())
    except (OSError, NetlistError) as exc:
        print("lean_bias.netlist: error: %s: %s" % (argv[0], exc), file=sys.stderr)
        return 2
    with open(argv[1], "w") as fh:
        fh.write("* CDL for the kit's KLayout LVS, written by lean_bias.netlist from %s\n" % argv[0])
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())


def with_series_r(spice_text, ohm_by_net, name_suffix="_wr"):
    """The netlist with a resistor in series with every device terminal on a net of
    `ohm_by_net`: terminal T of device X on net N moves to node N__X_T, and R N N__X_T of the
    given ohm joins them. The subcircuit is renamed NAME+suffix. A stand-in for wire
    resistance that the extraction does not give (pending row extraction:gilbert_core:wire_r)."""
    lines = _join_continuations(spice_text)
    out, added = [], 0
    for line in lines:
        m = re.match(r"^(\s*\.subckt\s+)(\S+)(.*)$", line, re.I)
        if m:
            out.append(m.group(1) + m.group(2) + name_suffix + m.group(3))
            continue
        fields = line.split()
        if not fields or fields[0][:1] not in "Xx":
            out.append(line)
            continue
        pos = [f for f in fields[1:] if "=" not in f]
        if not pos or pos[-1] not in KIT:
            out.append(line)
            continue
        nterm = KIT[pos[-1]][1]
        new = [fields[0]]
        extra = []
        for i, f in enumerate(fields[1:]):
            if i < nterm and f in ohm_by_net:
                ohm = float(ohm_by_net[f])
                if ohm <= 0:
                    raise NetlistError("%s: resistance %r is not positive" % (f, ohm))
                node = "%s__%s_%d" % (f, fields[0], i + 1)
                extra.append("Rw_%s_%d %s %s %g" % (fields[0], i + 1, f, node, ohm))
                new.append(node)
            else:
                new.append(f)
        out.append(" ".join(new))
        out.extend(extra)
        added += len(extra)
    if added == 0:
        raise NetlistError("no terminal on the nets %s" % ", ".join(sorted(ohm_by_net)))
    return "\n".join(out) + "\n"
