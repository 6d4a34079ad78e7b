"""What the extracted wiring of gilbert_core costs in gain, and which part of it: the core_gain
bench at the three locked corners on the schematic, on signoff's "rc" netlist, on that netlist
without its wiring capacitors, and on it with every wire resistor at 1 mohm.

    make build && signoff run signoff/rx_mixer.toml --only lvs,pex
    .venv/bin/python studies/wiring/run.py [--workers N] [--out build/studies/wiring]

Prints one line a corner (the four gains and the share of R and C) and writes results.csv.
Exits 1 when a run fails.
"""
import argparse
import csv
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias import kit  # noqa: E402
from lean_bias.explain import cap_line  # noqa: E402
from lean_bias.ngspice import Job, NgspiceError, run_all  # noqa: E402

SCHEMATIC = "build/netlist/gilbert_core.spice"
EXTRACTED = "build/signoff/rx_mixer/netlists/gilbert_core.spice"
VARIANTS = ("schematic", "rc", "rc_no_c", "rc_no_r")


def netlist_text(variant):
    with open(os.path.join(ROOT, SCHEMATIC if variant == "schematic" else EXTRACTED)) as fh:
        text = fh.read()
    if variant == "rc_no_c":
        text, count = re.subn(r"(?m)^Cw\d+ .*\n", "", text)
    elif variant == "rc_no_r":
        text, count = re.subn(r"(?m)^(Rw\d+ \S+ \S+) \S+$", r"\1 1m", text)
    else:
        count = 1
    if not count:
        raise SystemExit("wiring: %s: no wire elements to change in %s" % (variant, EXTRACTED))
    return text


def deck(corner, netlist_path):
    with open(os.path.join(ROOT, "benches/core_gain.sp")) as fh:
        text = fh.read().replace("{vdd}", "%g" % corner.vdd_v)
    title, rest = text.split("\n", 1)
    models = "\n".join([kit.library_line("npn13G2", corner), kit.library_line("rppd", corner),
                        cap_line(corner), ".temp %g" % corner.temp_c,
                        ".include %s" % netlist_path])
    return "%s\n%s\n%s" % (title, models, rest)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default=os.path.join(ROOT, "build/studies/wiring"))
    args = parser.parse_args()
    corners = kit.corners(os.path.join(ROOT, kit.LIMITS))
    jobs = []
    for variant in VARIANTS:
        folder = os.path.join(args.out, "netlists")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "%s.spice" % variant)
        with open(path, "w") as fh:
            fh.write(netlist_text(variant))
        for corner in corners.values():
            name = "%s_%s" % (corner.name, variant)
            jobs.append(Job(name, deck(corner, path), os.path.join(args.out, name)))
    try:
        logs = run_all(jobs, args.workers)
    except NgspiceError as exc:
        print("wiring: error: %s" % exc)
        return 1

    rows = []
    for corner in corners.values():
        row = {"corner": corner.name}
        for variant in VARIANTS:
            found = re.findall(r"(?m)^gain_db = (\S+)$", logs["%s_%s" % (corner.name, variant)])
            if len(found) != 1:
                print("wiring: error: %s %s printed %d gain_db lines"
                      % (corner.name, variant, len(found)))
                return 1
            row[variant + "_db"] = float(found[0])
        rows.append(row)
        print("%-8s schematic %.3f dB, rc %.3f dB (%+.3f), rc without C %.3f dB, rc without R "
              "%.3f dB: R takes %+.3f dB, C %+.3f dB"
              % (corner.name, row["schematic_db"], row["rc_db"],
                 row["rc_db"] - row["schematic_db"], row["rc_no_c_db"], row["rc_no_r_db"],
                 row["rc_db"] - row["rc_no_r_db"], row["rc_db"] - row["rc_no_c_db"]))
    with open(os.path.join(args.out, "results.csv"), "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
