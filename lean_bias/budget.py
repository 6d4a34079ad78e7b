"""Cost of a transient in ms a time point, on a deck that signoff wrote (design review R1).

    python -m lean_bias.budget build/signoff/rx_mixer/spec/core_gain/tt --stop 200n

It copies the run folder's run.sp and cells.spice (the extracted netlist) to a folder of its
own, sets the transient's stop time (200 ns at the 20 ps step: 10 k points), runs ngspice once
with one thread, and prints `points = N`, `seconds = S` (wall, ngspice's whole run) and
`ms_per_point = S / N x 1000`. A failed run, a deck with no .tran line or a log without its
point count fails (exit 1).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

from .benches import BenchError, data_rows, ms_per_point, spiceinit


def set_stop(deck_text, stop):
    """The deck with the stop time of its one `.tran STEP STOP ...` line replaced."""
    lines = deck_text.splitlines()
    hits = [i for i, l in enumerate(lines) if re.match(r"^\s*\.tran\s", l, re.I)]
    if len(hits) != 1:
        raise BenchError("%d .tran lines, not 1" % len(hits))
    fields = lines[hits[0]].split()
    if len(fields) < 3:
        raise BenchError("garbled .tran line: %r" % lines[hits[0]])
    fields[2] = stop
    lines[hits[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def measure(run_dir, stop, work, timeout=1800):
    os.makedirs(work, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        src = os.path.join(run_dir, name)
        if not os.path.isfile(src):
            raise BenchError("no %s in %s" % (name, run_dir))
        shutil.copy(src, os.path.join(work, name))
    deck = os.path.join(work, "run.sp")
    with open(deck) as fh:
        text = set_stop(fh.read(), stop)
    with open(deck, "w") as fh:
        fh.write(text)
    env = spiceinit(work)
    t0 = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True,
                          text=True, timeout=timeout)
    seconds = time.monotonic() - t0
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, "run.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise BenchError("ngspice exited %d; see %s/run.log" % (proc.returncode, work))
    points = data_rows(log)
    return points, seconds, ms_per_point(seconds, points)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lean_bias.budget")
    ap.add_argument("run_dir", help="a signoff run folder holding run.sp and cells.spice")
    ap.add_argument("--stop", default="200n", help="transient stop time (default 200n)")
    ap.add_argument("--work", default="build/budget", help="folder of this run")
    args = ap.parse_args(argv)
    try:
        points, seconds, ms = measure(args.run_dir, args.stop, args.work)
    except (BenchError, OSError, subprocess.TimeoutExpired) as exc:
        print("budget: error: %s" % exc)
        return 1
    print("points = %d" % points)
    print("seconds = %.2f" % seconds)
    print("ms_per_point = %.3f" % ms)
    return 0


if __name__ == "__main__":
    sys.exit(main())
