"""Charge each filtered line of bias_gen needs at start-up, from the schematic's .op at tt.

    .venv/bin/python studies/startup_charge/run.py      # after make build

A line filtered to VDD starts at VDD (its cap holds it there as VDD rises) and must fall to its
level; a line filtered to VSS starts at 0 and must rise. Q = C |V_line - V_rail|, with C the
filter caps and the gates on the line as `size bias` counts them, and I = Q / 0.45 us.
"""
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lean_bias import kit, spec  # noqa: E402
from lean_bias.analysis import stack  # noqa: E402
from lean_bias.explain import bias_deck  # noqa: E402
from lean_bias.ngspice import Job, run  # noqa: E402
from lean_bias.size import bias  # noqa: E402

WINDOW_S = 0.45e-6
PORTS = ("dacg", "cmref")
NETLIST = ROOT / "build" / "netlist" / "bias_gen.spice"
BENCH = ROOT / "benches" / "bias_gen.sp"
LINES = {"tail": "ntf", "dac": "dacg", "cmfb": "cmref", "vb_lo": "glf", "vb_rf": "grf",
         "pg": "pgf"}


def deck(corner):
    """The bias bench on the schematic, as `make explain` runs it, with the lines printed at
    its first .op."""
    text = bias_deck(corner, BENCH, NETLIST)
    probes = " ".join("v(%s)" % (net if net in PORTS else "xdut." + net)
                      for net in LINES.values())
    head, tail = text.split("\nop\n", 1)
    return "%s\nop\nprint %s\n%s" % (head, probes, tail)


def main():
    if not NETLIST.is_file():
        sys.exit("startup_charge: %s is missing; run `make build` first" % NETLIST)
    the_spec = spec.load(ROOT / "specs" / "rx_mixer_2g4.yaml", ROOT / kit.LIMITS)
    devices = stack.TableDevices(the_spec.corners, ROOT / "build" / "tables",
                                 the_spec.crossings)
    sized = bias.size(the_spec, bias.read_legs(ROOT / "sizing" / "legs.yaml"), devices)
    with tempfile.TemporaryDirectory() as work:
        log = run(Job("tt", deck(the_spec.corners["tt"]), work))
    volts = {name.lower(): float(value) for name, value in
             re.findall(r"^v\((?:xdut\.)?(\w+)\)\s*=\s*(\S+)", log, re.M | re.I)}
    missing = [net for net in LINES.values() if net not in volts]
    if missing:
        sys.exit("startup_charge: the op printed no %s" % ", ".join(missing))
    filters = dict(sized.legs)
    filters["pg"] = sized.pg_filter
    print("%-6s %-6s %8s %8s %8s %8s %9s" % ("leg", "line", "C pF", "rail", "dV V", "Q pC",
                                              "I uA"))
    for leg, net in LINES.items():
        entry = filters[leg]
        c_pf = entry.filter_pf + entry.gate_pf
        swing = abs(volts[net] - (3.3 if entry.rail == "VDD" else 0.0))
        charge = c_pf * 1e-12 * swing
        print("%-6s %-6s %8.2f %8s %8.3f %8.2f %9.1f" % (leg, net.upper(), c_pf, entry.rail,
                                                          swing, charge * 1e12,
                                                          charge / WINDOW_S * 1e6))


if __name__ == "__main__":
    main()
