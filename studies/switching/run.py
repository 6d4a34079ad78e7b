"""Where the hand gain of gilbert_core loses against the schematic as the LO weakens: the
core_gain bench on the schematic core at the three locked corners, LO peak 0.15 to 0.5 V, and
copies with one suspected term removed:

    series   quad re, rbx and rbi at 0.01 ohm (altermod on its eight units)
    qe_cap   the capacitance at the QE nodes: input pair cjc, cbco, cjcp and quad cje, cbeo at 0
    speed    tf of every npn13G2 a thousandth (the kit's vbic_tf)
    all      the three together

    make build
    .venv/bin/python studies/switching/run.py [--workers N] [--out build/studies/switching]

Prints one line a point (corner, variant, LO, simulated gain, the equation's gain with the ideal
tanh pair and with the table's pair, their differences) and writes results.csv in the out folder.
Exits 1 when a run fails.
"""
import argparse
import csv
import math
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias import kit, sizing  # noqa: E402
from lean_bias.analysis import core  # noqa: E402
from lean_bias.explain import cap_line  # noqa: E402
from lean_bias.ngspice import Job, NgspiceError, run_all  # noqa: E402

LO_PEAKS = (0.15, 0.2, 0.25, 0.316, 0.4, 0.5)
QUAD = ("Q3A", "Q3B", "Q4A", "Q4B", "Q5A", "Q5B", "Q6A", "Q6B")
INPUT = ("Q1A", "Q1B", "Q2A", "Q2B")
REMOVED = {
    "series": [(QUAD, ("re", "rbx", "rbi"), 0.01)],
    "qe_cap": [(INPUT, ("cjc", "cbco", "cjcp"), 0.0), (QUAD, ("cje", "cbeo"), 0.0)],
}
REMOVED["all"] = REMOVED["series"] + REMOVED["qe_cap"]
# ngspice 45 keeps tf through an altermod, so the speed term goes through the kit's parameter.
SCALED = {"speed": ".param vbic_tf = 1e-3", "all": ".param vbic_tf = 1e-3"}
VARIANTS = ("plain", "series", "qe_cap", "speed", "all")


def altermods(variant):
    lines = []
    for units, params, value in REMOVED.get(variant, []):
        for unit in units:
            for param in params:
                lines.append("altermod @xdut.x%s:npn13g2_nx_vbic[%s] = %g"
                             % (unit.lower(), param, value))
    return lines


def deck(corner, netlist, a_lo, variant):
    with open(os.path.join(ROOT, "benches/core_gain.sp")) as fh:
        text = fh.read().replace("{vdd}", "%g" % corner.vdd_v)
    text, hits = re.subn(r"(?m)^\.param a_lo = \S+$", ".param a_lo = %g" % a_lo, text)
    if hits != 1:
        raise SystemExit("switching: benches/core_gain.sp has %d .param a_lo lines" % hits)
    text = text.replace(".control\nrun\n", ".control\n%s\nrun\n" % "\n".join(altermods(variant)))
    title, rest = text.split("\n", 1)
    models = [kit.library_line("npn13G2", corner), kit.library_line("rppd", corner),
              cap_line(corner), ".temp %g" % corner.temp_c, ".include %s" % netlist]
    if variant in SCALED:
        models.insert(1, SCALED[variant])
    models = "\n".join(models)
    return "%s\n%s\n%s" % (title, models, rest)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default=os.path.join(ROOT, "build/studies/switching"))
    parser.add_argument("--variants", default=",".join(VARIANTS))
    args = parser.parse_args()
    variants = args.variants.split(",")
    netlist = os.path.join(ROOT, "build/netlist/gilbert_core.spice")
    record = sizing.load(os.path.join(ROOT, "sizing/gilbert_core.yaml"))
    corners = kit.corners(os.path.join(ROOT, kit.LIMITS))
    jobs = []
    for corner in corners.values():
        for variant in variants:
            for a_lo in LO_PEAKS:
                name = "%s_%s_%g" % (corner.name, variant, a_lo)
                jobs.append(Job(name, deck(corner, netlist, a_lo, variant),
                                os.path.join(args.out, name)))
    try:
        logs = run_all(jobs, args.workers)
    except NgspiceError as exc:
        print("switching: error: %s" % exc)
        return 1

    rows = []
    tables = os.path.join(ROOT, "build/tables")
    for corner in corners.values():
        for variant in variants:
            for a_lo in LO_PEAKS:
                name = "%s_%s_%g" % (corner.name, variant, a_lo)
                found = re.findall(r"(?m)^gain_db = (\S+)$", logs[name])
                if len(found) != 1:
                    print("switching: error: %s printed %d gain_db lines" % (name, len(found)))
                    return 1
                simulated = float(found[0])
                point = core.operating_point(record, corner.name, a_lo, tables)
                tanh_db = point.gain_db + 20 * math.log10(point.eta_tanh / point.eta)
                rows.append({"corner": corner.name, "variant": variant, "a_lo_v": a_lo,
                             "simulated_db": simulated, "tanh_db": tanh_db,
                             "predicted_db": point.gain_db, "eta_tanh": point.eta_tanh,
                             "eta": point.eta, "tanh_error_db": tanh_db - simulated,
                             "error_db": point.gain_db - simulated})
    for row in rows:
        print("%-8s %-7s LO %.3f V: simulated %.3f dB; tanh pair %.3f dB (%+.3f); table pair "
              "%.3f dB (%+.3f)" % (row["corner"], row["variant"], row["a_lo_v"],
                                   row["simulated_db"], row["tanh_db"], row["tanh_error_db"],
                                   row["predicted_db"], row["error_db"]))
    with open(os.path.join(args.out, "results.csv"), "w", newline="") as fh:
        writer = csv.DictWriter(fh, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
