"""The kit's KLayout LVS on one cell, judged from its LVS database (design review R2).

    python -m lean_bias.checks.kit_lvs --gds build/gds/gilbert_core.gds \
        --cdl build/netlist/gilbert_core.cdl --run-dir build/kit_lvs/gilbert_core

It runs the kit's run_lvs.py (libs.tech/klayout/tech/lvs, deck sg13g2.lvs) with $PYTHON_EXE
in deep mode, then reads the .lvsdb it writes. The cell passes only when every circuit,
device, net and pin pair is a plain match: a device that matches with a warning differs in a
property (rppd w, l, b; cap_cmim w, l; npn13G2 Nx) and fails. run_lvs.py exits 0 on a
mismatch, so its exit code alone decides nothing. A missing tool, a crash, a missing or
unreadable database, or a database with no circuit fails. Exit 0 on a match, 1 otherwise.
"""
import argparse
import os
import subprocess
import sys


class LvsError(RuntimeError):
    """The kit's LVS could not run or its result could not be read."""


def kit_script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    if not os.path.isfile(path):
        raise LvsError("no kit LVS script at %s" % path)
    return path


def run(gds, cdl, run_dir, python=None, timeout=600):
    """Run the kit's LVS; return the path of the .lvsdb it wrote."""
    for path in (gds, cdl):
        if not os.path.isfile(path):
            raise LvsError("no such file: %s" % path)
    python = python or os.environ.get("PYTHON_EXE")
    if not python or not os.path.isfile(python):
        raise LvsError("PYTHON_EXE (the Python with the klayout module) is not set or missing")
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds))[0]
    db_path = os.path.join(run_dir, stem + ".lvsdb")
    if os.path.exists(db_path):
        os.remove(db_path)
    cmd = [python, kit_script(), "--layout=" + os.path.abspath(gds),
           "--netlist=" + os.path.abspath(cdl), "--run_dir=" + os.path.abspath(run_dir),
           "--run_mode=deep"]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LvsError("the kit's LVS took more than %d s" % timeout)
    with open(os.path.join(run_dir, "run_lvs.out"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise LvsError("run_lvs.py exited %d; see %s/run_lvs.out" % (proc.returncode, run_dir))
    return db_path


def _params(dev):
    if dev is None:
        return "-"
    cls = dev.device_class()
    vals = ["%s=%g" % (p.name, dev.parameter(p.id())) for p in cls.parameter_definitions()]
    return "%s %s %s" % (dev.expanded_name(), cls.name, " ".join(vals))


def judge(db_path):
    """(ok, lines): lines name every pair that is not a plain match, then a summary."""
    try:
        import klayout.db as kdb
    except ImportError as exc:
        raise LvsError("no klayout module in this Python: %s" % exc)
    if not os.path.isfile(db_path):
        raise LvsError("no LVS database at %s" % db_path)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(db_path)
    except RuntimeError as exc:
        raise LvsError("unreadable LVS database %s: %s" % (db_path, str(exc).splitlines()[0]))
    xref = lvs.xref()
    if xref is None:
        raise LvsError("%s holds no cross-reference" % db_path)
    match = kdb.NetlistCrossReference.Match
    lines, circuits, devices, nets = [], 0, 0, 0
    ok = True
    for cp in xref.each_circuit_pair():
        circuits += 1
        a, b = cp.first(), cp.second()
        if cp.status() != match:
            ok = False
            lines.append("circuit %s | %s: %s" % (a.name if a else "-", b.name if b else "-",
                                                   cp.status()))
        for dp in xref.each_device_pair(cp):
            devices += 1
            if dp.status() != match:
                ok = False
                lines.append("device %s | %s: %s" % (_params(dp.first()), _params(dp.second()),
                                                      dp.status()))
        for np_ in xref.each_net_pair(cp):
            nets += 1
            if np_.status() != match:
                ok = False
                lines.append("net %s | %s: %s" % (np_.first().name if np_.first() else "-",
                                                   np_.second().name if np_.second() else "-",
                                                   np_.status()))
        for pp in xref.each_pin_pair(cp):
            if pp.status() != match:
                ok = False
                lines.append("pin %s | %s: %s" % (pp.first().name() if pp.first() else "-",
                                                   pp.second().name() if pp.second() else "-",
                                                   pp.status()))
    if circuits == 0:
        raise LvsError("%s compares no circuit" % db_path)
    lines.append("%d circuits, %d device pairs, %d net pairs" % (circuits, devices, nets))
    return ok, lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lean_bias.checks.kit_lvs")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--run-dir", required=True)
    args = ap.parse_args(argv)
    cell = os.path.splitext(os.path.basename(args.gds))[0]
    try:
        ok, lines = judge(run(args.gds, args.cdl, args.run_dir))
    except LvsError as exc:
        print("kit LVS %s: FAIL: %s" % (cell, exc))
        return 1
    for line in lines:
        print("  " + line)
    print("kit LVS %s: %s" % (cell, "match" if ok else "FAIL (mismatch or property error)"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
