import argparse
import os
import re
import shutil
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias.benches import BenchError, data_rows, deck_params, ms_per_point  # noqa: E402
from lean_bias.ngspice import Job, NgspiceError, run  # noqa: E402

CELLS = ("bias_gen", "gilbert_core")
RUNS = ("op", "ac", "tran")
STEP_PS = 20
KINDS = ("mos", "npn13g2", "rppd", "cap_cmim", "resistors", "capacitors")
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)

CIRCUIT = """\
.param a_lo = {a_lo:.6g}
.param a_rf = {a_rf:.6g}
.param f_lo = {f_lo:.6g}
.param f_rf = {f_rf:.6g}
.param f_if = {f_if:.6g}
.param dac_w = {dac_w:.6g}
.param dac_l = {dac_l:.6g}
.param dac_ng = {dac_ng:.6g}

VDD vdd 0 dc {{vdd}} ac 1
Xbias vdd 0 tail dacg cmref cmi vblo vbrf bias_gen
Xcore vdd 0 outp outn lop lon rfp rfn tail gilbert_core

* BIAS_GEN LOADS
VCMI cmi 0 dc 1.0
XREP drep dacg vdd vdd sg13_hv_pmos w={{dac_w}} l={{dac_l}} ng={{dac_ng}} m=15
VREP vdd drep dc 0.9

* LO AND RF ON THE BIAS
VLOP lop vblo dc 0 sin(0 {{a_lo/2}} {{f_lo}})
VLON lon vblo dc 0 sin(0 {{-a_lo/2}} {{f_lo}})
VRFP rfsp vbrf dc 0 sin(0 {{a_rf/2}} {{f_rf}})
VRFN rfsn vbrf dc 0 sin(0 {{-a_rf/2}} {{f_rf}})
RSP rfsp rfp 25
RSN rfsn rfn 25

* IF PRODUCTS
BCOS pc 0 v = (v(outp) - v(outn)) * cos(2 * pi * f_if * time)
BSIN ps 0 v = (v(outp) - v(outn)) * sin(2 * pi * f_if * time)
"""

CONTROL = {
    "op": """\
op
let vdd_ma = -i(vdd) * 1000
echo "tail_v = $&v(tail)"
echo "vblo_v = $&v(vblo)"
echo "vbrf_v = $&v(vbrf)"
echo "vdd_ma = $&vdd_ma"
""",
    "ac": "ac lin 1 1Meg 1Meg\n",
    "tran": "tran {step}p {stop}p 0 {step}p\n",
}
OP_FIGURES = ("tail_v", "vblo_v", "vbrf_v", "vdd_ma")


class StudyError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def count_instances(text):
    counts = dict.fromkeys(KINDS, 0)
    counts["other"] = 0
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        letter = fields[0][0].lower()
        if letter == "r":
            counts["resistors"] += 1
        elif letter == "c":
            counts["capacitors"] += 1
        elif letter == "m":
            counts["mos"] += 1
        elif letter == "q":
            counts["npn13g2"] += 1
        elif letter == "x":
            model = [f for f in fields[1:] if "=" not in f][-1]
            if MOS.match(model):
                counts["mos"] += 1
            elif model.lower() in counts:
                counts[model.lower()] += 1
            else:
                counts["other"] += 1
        else:
            counts["other"] += 1
    return counts


# SIGNOFF RUN DECKS

def split_deck(path):
    """Header (models, corner, vdd) and bench body of a signoff run deck."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    hits = [i for i, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(hits) != 1 or len(ends) != 1 or ends[0] < hits[0]:
        raise StudyError("%s: no single '.include cells.spice' before one .control" % path)
    return lines[:hits[0]], "\n".join(lines[hits[0] + 1:ends[0]])


def sources(build, corner):
    if not os.path.isdir(build):
        raise StudyError("no signoff build folder %s" % build)
    netlists = {}
    for cell in CELLS:
        path = os.path.join(build, "netlists", cell + ".spice")
        if not os.path.isfile(path):
            raise StudyError("no extracted netlist %s" % path)
        netlists[cell] = path
    decks = {}
    for bench in ("core_gain", "bias"):
        path = os.path.join(build, "spec", bench, corner, "run.sp")
        if not os.path.isfile(path):
            raise StudyError("no run deck %s" % path)
        decks[bench] = split_deck(path)
    header = decks["core_gain"][0]
    if decks["bias"][0] != header:
        raise StudyError("the core_gain and bias decks at %s include different models" % corner)
    params = deck_params(decks["core_gain"][1])
    params.update(deck_params(decks["bias"][1]))
    return header, params, netlists


def deck(header, params, run_name, solver, points):
    missing = [n for n in ("a_lo", "a_rf", "f_lo", "f_rf", "f_if", "dac_w", "dac_l", "dac_ng")
               if n not in params]
    if missing:
        raise StudyError("the signoff decks give no %s" % ", ".join(missing))
    lines = ["* bias_gen and gilbert_core joined, extracted, %s" % run_name]
    lines += header
    lines += [".include bias_gen.spice", ".include gilbert_core.spice"]
    if solver == "klu":
        lines.append(".option klu")
    text = "\n".join(lines) + "\n\n" + CIRCUIT.format(**params)
    if run_name == "tran":
        text += ".save v(pc) v(ps)\n"
    control = CONTROL[run_name].format(step=STEP_PS, stop=STEP_PS * points)
    return text + "\n.control\n" + control + "rusage all\n.endc\n.end\n"


# TIMED RUNS

def timed(name, text, folder, netlists, solver):
    os.makedirs(folder, exist_ok=True)
    for cell, path in netlists.items():
        shutil.copy(path, os.path.join(folder, cell + ".spice"))
    start = time.monotonic()
    log = run(Job(name, text, folder))
    seconds = time.monotonic() - start
    want = {"klu": "Using KLU as Direct Linear Solver",
            "sparse": "Using SPARSE 1.3 as Direct Linear Solver"}[solver]
    if want not in log:
        raise StudyError("%s: the log lacks %r; see %s/run.log" % (name, want, folder))
    try:
        points = data_rows(log)
    except BenchError as exc:
        raise StudyError("%s: %s; see %s/run.log" % (name, exc, folder))
    figures = {}
    for key in OP_FIGURES if name == "op" else ():
        found = re.findall(r"(?m)^%s = (\S+)$" % key, log)
        if len(found) != 1:
            raise StudyError("op: no %s, so no operating point; see %s/run.log" % (key, folder))
        figures[key] = float(found[0])
    stepping = re.findall(r"Note: Starting (\w+ )?(gmin|source) stepping", log)
    figures["stepping"] = ", ".join(sorted({(a + b).strip() for a, b in stepping})) or "none"
    analysis = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    if len(analysis) == 1:
        figures["analysis_seconds"] = float(analysis[0])
    return seconds, points, figures


def report(name, seconds, points, figures):
    ms = ms_per_point(seconds, points)
    lines = ["%s_seconds = %.2f" % (name, seconds), "%s_points = %d" % (name, points),
             "%s_ms_per_point = %.3f" % (name, ms)]
    for key, value in figures.items():
        text = value if isinstance(value, str) else "%.4g" % value
        lines.append("%s_%s = %s" % (name, key, text))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/joined_cost/run.py")
    parser.add_argument("build", nargs="?", default="build/signoff/rx_mixer",
                        help="signoff build folder (default build/signoff/rx_mixer)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=int, default=2000, help="transient points")
    parser.add_argument("--solver", choices=("klu", "sparse"), default="klu")
    parser.add_argument("--runs", default=",".join(RUNS), help="of op,ac,tran")
    parser.add_argument("--out", default="build/studies/joined_cost")
    args = parser.parse_args(argv)
    runs = args.runs.split(",")
    try:
        if args.points <= 0 or not runs or set(runs) - set(RUNS):
            raise StudyError("need --points above 0 and --runs of %s" % ",".join(RUNS))
        header, params, netlists = sources(args.build, args.corner)
        for cell, path in netlists.items():
            with open(path) as fh:
                counts = count_instances(fh.read())
            for kind, value in counts.items():
                if kind != "other" or value:
                    print("%s_%s = %d" % (cell, kind, value))
        print("corner = %s" % args.corner)
        print("solver = %s" % args.solver, flush=True)

        for name in runs:
            folder = os.path.join(args.out, args.corner, args.solver, name)
            text = deck(header, params, name, args.solver, args.points)
            seconds, points, figures = timed(name, text, folder, netlists, args.solver)
            print(report(name, seconds, points, figures), flush=True)
    except (StudyError, BenchError, NgspiceError, OSError) as exc:
        print("joined_cost: error: %s" % exc)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
