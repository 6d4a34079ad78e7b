"""Stand-in for the wire resistance that signoff's extraction of gilbert_core leaves out
(pending row extraction:gilbert_core:wire_r): the core_gain bench at tt on the schematic, once
plain and once with half of each net's worst drawn path resistance (build/gds/
gilbert_core.routes.json, from layout/gilbert_core.py) in series with every device terminal on
that net, so that any two terminals of a net are joined by its worst path. VSS gets none.

    make build
    .venv/bin/python studies/wire_r/run.py

Prints gain_db_plain, gain_db_wire_r and delta_db (name = value); exits 1 when a run fails.
"""
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias.benches import spiceinit  # noqa: E402
from lean_bias.netlist import with_series_r  # noqa: E402

MODELS = (".lib cornerHBT.lib hbt_typ\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
          ".temp 27\n")


def deck(netlist, cell):
    with open(os.path.join(ROOT, "benches/core_gain.sp")) as fh:
        text = fh.read().replace("{vdd}", "3.3")
    text = re.sub(r"(?m)^(Xdut .*) gilbert_core\s*$", r"\1 " + cell, text)
    title, rest = text.split("\n", 1)
    return "%s\n%s.include %s\n%s" % (title, MODELS, netlist, rest)


def main():
    with open(os.path.join(ROOT, "build/netlist/gilbert_core.spice")) as fh:
        plain = fh.read()
    with open(os.path.join(ROOT, "build/gds/gilbert_core.routes.json")) as fh:
        worst = json.load(fh)["worst_paths"]
    ohm = {net: v["ohm"] / 2 for net, v in worst.items() if net != "VSS"}
    work = tempfile.mkdtemp(prefix="wire_r.", dir=os.environ.get("TMPDIR", "/tmp"))
    runs = {}
    for tag, cell, text in (("plain", "gilbert_core", plain),
                            ("wire_r", "gilbert_core_wr", with_series_r(plain, ohm))):
        d = os.path.join(work, tag)
        os.makedirs(d)
        with open(os.path.join(d, "cell.spice"), "w") as fh:
            fh.write(text)
        with open(os.path.join(d, "run.sp"), "w") as fh:
            fh.write(deck("cell.spice", cell))
        env = spiceinit(d)
        runs[tag] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, env=env,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    gains = {}
    for tag, proc in runs.items():
        log, _ = proc.communicate(timeout=1800)
        with open(os.path.join(work, tag, "run.log"), "w") as fh:
            fh.write(log)
        m = re.findall(r"^gain_db = (\S+)$", log, re.M)
        if proc.returncode != 0 or len(m) != 1:
            print("wire_r: error: the %s run failed; see %s/%s/run.log" % (tag, work, tag))
            return 1
        gains[tag] = float(m[0])
    for net in sorted(ohm):
        print("r_%s_ohm = %.3f" % (net.lower(), ohm[net]))
    print("gain_db_plain = %.4f" % gains["plain"])
    print("gain_db_wire_r = %.4f" % gains["wire_r"])
    print("delta_db = %.4f" % (gains["wire_r"] - gains["plain"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
