import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias.checks.balance import net_of  # noqa: E402
from lean_bias.ngspice import Job, run_all  # noqa: E402

RUN = os.path.join(ROOT, "build/signoff/rx_mixer/spec/core_balance/tt")
WORK = os.path.join(ROOT, "build/studies/balance")
SIGNAL_NETS = ("IEN", "IEP", "TAIL", "OUTN", "OUTP", "VDD")


def keep_all(parts):
    return parts


# A wire resistor left out is shorted (1 mohm), not opened, so that its net stays joined.
def no_signal_wire_r(parts):
    if parts[0].startswith("Rw") and net_of(parts[1]) in SIGNAL_NETS:
        return parts[:3] + ["1e-3"]
    return parts


def no_wire_c(parts):
    return None if parts[0].startswith("Cw") else parts


def no_c_on(nets):
    def keep(parts):
        if parts[0].startswith("Cw") and {net_of(parts[1]), net_of(parts[2])} & set(nets):
            return None
        return parts
    return keep


# What each variant leaves out of signoff's extracted core
VARIANTS = {
    "extracted": keep_all,
    "no_signal_wire_r": no_signal_wire_r,
    "no_wire_c": no_wire_c,
    "no_c_on_ie": no_c_on(("IEP", "IEN")),
    "no_c_on_qe": no_c_on(("QEP", "QEN")),
    "no_c_on_rf": no_c_on(("RFP", "RFN")),
}


def main():
    try:
        with open(os.path.join(RUN, "run.sp")) as fh:
            deck = fh.read()
        with open(os.path.join(RUN, "cells.spice")) as fh:
            cells = fh.read().splitlines(keepends=True)
    except OSError as exc:
        sys.exit("study balance: %s; run `make signoff` first" % exc)
    jobs = []
    for name, keep in VARIANTS.items():
        folder = os.path.join(WORK, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "cells.spice"), "w") as fh:
            for line in cells:
                parts = line.split()
                if not parts:
                    fh.write(line)
                    continue
                kept = keep(parts)
                if kept is not None:
                    fh.write(" ".join(kept) + "\n")
        jobs.append(Job(name, deck, folder))
    logs = run_all(jobs, progress=lambda text: None)
    failed = False
    for name in VARIANTS:
        found = dict(re.findall(r"^(offset_uv|cm_to_if_db) = (\S+)$", logs[name], re.M))
        if set(found) != {"offset_uv", "cm_to_if_db"}:
            print("%s: no figures; see %s" % (name, os.path.join(WORK, name, "run.log")))
            failed = True
            continue
        print("%s: offset_uv = %s, cm_to_if_db = %s" % (name, found["offset_uv"],
                                                        found["cm_to_if_db"]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
