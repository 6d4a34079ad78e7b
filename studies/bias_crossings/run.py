"""The bias bench on signoff's extracted bias_gen at the specification's four crossings, which
signoff does not run: signoff's deck of the bias bench at tt with its model sections
and temperature set to each crossing.

    signoff run signoff/rx_mixer.toml
    .venv/bin/python studies/bias_crossings/run.py [RUN_FOLDER] [--out build/studies/bias_crossings]

Prints each crossing's figures; exits 1 when a run fails or prints no figure.
"""
import argparse
import os
import re
import shutil
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias import spec  # noqa: E402
from lean_bias.ngspice import Job, NgspiceError, run_all  # noqa: E402

SECTIONS = {"cornerMOSlv.lib": "mos_%(process)s", "cornerMOShv.lib": "mos_%(process)s",
            "cornerRES.lib": "res_%(res)s", "cornerCAP.lib": "cap_%(cap)s",
            "cornerHBT.lib": "hbt_%(hbt)s", "cornerDIO.lib": "dio_%(process)s"}
FIGURES = ("i_tail_ma", "dac_fs_ua", "cmref_drop_v", "vblo_v", "vbrf_v", "tail_ripple_ua_v",
           "dac_ripple_ua_v", "cmfb_ripple_mv_v", "vblo_ripple_mv_v", "vbrf_ripple_mv_v")


def retarget(deck, point):
    values = {"process": point.process, "res": point.res, "cap": point.cap, "hbt": point.hbt}
    out, seen = [], set()
    for line in deck.splitlines():
        m = re.match(r"\.lib\s+(\S*/)?(corner\w+\.lib)\s+\S+\s*$", line)
        if m and m.group(2) in SECTIONS:
            line = ".lib %s%s %s" % (m.group(1) or "", m.group(2), SECTIONS[m.group(2)] % values)
            seen.add(m.group(2))
        elif re.match(r"\.temp\s", line):
            line = ".temp %g" % point.temp_c
            seen.add(".temp")
        out.append(line)
    missing = sorted((set(SECTIONS) | {".temp"}) - seen)
    if missing:
        raise ValueError("the deck has no line for %s" % ", ".join(missing))
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="studies/bias_crossings/run.py")
    ap.add_argument("folder", nargs="?",
                    default=os.path.join(ROOT, "build/signoff/rx_mixer/spec/bias/tt"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build/studies/bias_crossings"))
    args = ap.parse_args(argv)
    try:
        with open(os.path.join(args.folder, "run.sp")) as fh:
            deck = fh.read()
        cells = os.path.join(args.folder, "cells.spice")
        if not os.path.isfile(cells):
            raise OSError("no cells.spice in %s" % args.folder)
        the_spec = spec.load(os.path.join(ROOT, "specs/rx_mixer_2g4.yaml"),
                             os.path.join(ROOT, "signoff/rx_mixer.limits.toml"))
        jobs = []
        for name, point in the_spec.crossings.items():
            folder = os.path.join(args.out, name)
            os.makedirs(folder, exist_ok=True)
            shutil.copy(cells, folder)
            jobs.append(Job(name, retarget(deck, point), folder))
        logs = run_all(jobs, progress=lambda text: None)
    except (OSError, ValueError, NgspiceError) as exc:
        print("bias_crossings: %s" % exc, file=sys.stderr)
        return 1
    status = 0
    for name in the_spec.crossings:
        found = dict(re.findall(r"^(\w+) = (\S+)\s*$", logs[name], re.M))
        missing = [f for f in FIGURES if f not in found]
        if missing:
            print("%s: no %s" % (name, ", ".join(missing)))
            status = 1
            continue
        print("%s: %s" % (name, ", ".join("%s=%s" % (f, found[f]) for f in FIGURES)))
    return status


if __name__ == "__main__":
    sys.exit(main())
