import argparse
import csv
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
from lean_bias.checks.balance import FEMTO, BalanceError, net_of, parse_netlist  # noqa: E402
from lean_bias.layout.rails import referenced_to_vdd  # noqa: E402

CELL = "bias_gen"
EXTRACTED = "build/signoff/rx_mixer/netlists/bias_gen.spice"
ROWS = ("PG", "PGF", "PC", "DACG", "DP", "CR", "CMREF", "NG", "NT", "NTF", "ND", "NC", "GL",
        "GLF", "GR", "GRF", "VBLO", "VBRF", "TAIL")
CLASSES = ("VDD", "VSS", "VDD-referenced", "VSS-referenced", "unclassified")
HEADINGS = ("to VDD", "to VSS", "to VDD-ref", "to VSS-ref", "unclassified", "total")
RAIL_SIDE = {"VDD": "VDD-referenced", "VSS": "VSS-referenced"}
UNNAMED = re.compile(r"NET(_N?\d+)+")
TOP = 5


def net(node):
    name = net_of(node).split("__", 1)[0]
    return "VSS" if name == "0" else name


def named_class(name):
    if name in ("VDD", "VSS"):
        return name
    if referenced_to_vdd(name):
        return "VDD-referenced"
    return "VSS-referenced"


def classify(netlist):
    """Class of every net, and the named nets each unclassified chain interior reaches."""
    nets = {net(node) for node in netlist.nodes}
    classes = {name: named_class(name) for name in nets if not UNNAMED.fullmatch(name)}
    named = set(classes)

    # rppd chains
    links = {}
    for device in netlist.devices:
        if device.model.lower() == "rppd":
            first, second = net(device.nodes[0]), net(device.nodes[1])
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)

    # chain interiors take the class of their ends
    reaches = {}
    for start in sorted(nets - named):
        if start in classes:
            continue
        chain, ends, queue = {start}, set(), [start]
        while queue:
            for other in links.get(queue.pop(), ()):
                if other in named:
                    ends.add(other)
                elif other not in chain:
                    chain.add(other)
                    queue.append(other)
        sides = {RAIL_SIDE.get(classes[end], classes[end]) for end in ends}
        kind = sides.pop() if len(sides) == 1 else "unclassified"
        for name in chain:
            classes[name] = kind
            if kind == "unclassified":
                reaches[name] = sorted(ends)
    return classes, reaches


def couplings(netlist):
    """fF between every two nets, both ways; C between pieces of one net is left out."""
    table = {}
    for _, first, second, farad in netlist.capacitors:
        one, other = net(first), net(second)
        if one != other:
            for pair in ((one, other), (other, one)):
                table[pair] = table.get(pair, 0.0) + farad / FEMTO
    return table


def rows(netlist):
    classes, reaches = classify(netlist)
    table = couplings(netlist)
    result = {}
    for name in ROWS:
        if name not in classes:
            result[name] = None
            continue
        sums = dict.fromkeys(CLASSES, 0.0)
        for (one, other), femto in table.items():
            if one == name:
                sums[classes[other]] += femto
        result[name] = [sums[kind] for kind in CLASSES] + [sum(sums.values())]
    return result, classes, reaches, table


def largest(table, classes, source):
    pairs = [(femto, other) for (one, other), femto in table.items()
             if one == source and classes[other] == "VSS-referenced"]
    return sorted(pairs, reverse=True)[:TOP]


def class_totals(result):
    totals = {}
    for kind in ("VDD-referenced", "VSS-referenced"):
        values = [result[name] for name in ROWS if result[name] and named_class(name) == kind]
        totals[kind] = [sum(column) for column in zip(*values)] if values else None
    return totals


def print_report(path, result, classes, reaches, table):
    print("%s wiring capacitance in fF, %s" % (CELL, path))
    print("%-22s" % "net" + "".join("%13s" % heading for heading in HEADINGS))
    for name in ROWS:
        values = result[name]
        print("%-22s" % name + ("%13s" % "absent" if values is None
                                else "".join("%13.2f" % value for value in values)))
    for kind, values in class_totals(result).items():
        if values:
            print("%-22s" % ("total " + kind) + "".join("%13.2f" % value for value in values))

    # strongest pairs
    for source in ("PG", "DACG"):
        if source not in classes:
            continue
        print()
        print("largest coupling from %s to VSS-referenced nets" % source)
        for femto, other in largest(table, classes, source):
            print("  %-18s %8.2f fF" % (other, femto))

    # unclassified nets
    print()
    loose = sorted(reaches)
    print("unclassified nets: %d (%d reach no named net, %d reach both classes)"
          % (len(loose), sum(not reaches[name] for name in loose),
             sum(bool(reaches[name]) for name in loose)))
    for name in loose:
        touched = ["%s %.3f" % (row, table[name, row]) for row in ROWS if (name, row) in table]
        if touched or reaches[name]:
            print("  %s reaches %s; fF to %s" % (name, ", ".join(reaches[name]) or "no named net",
                                                  ", ".join(touched) or "no row"))


def write_csv(path, result):
    with open(path, "w", newline="") as fh:
        writer = csv.writer(fh)
        writer.writerow(["net"] + [heading.replace(" ", "_") + "_ff" for heading in HEADINGS])
        for name in ROWS:
            values = result[name]
            writer.writerow([name] + (["absent"] * len(HEADINGS) if values is None
                                      else ["%.4f" % value for value in values]))
        for kind, values in class_totals(result).items():
            if values:
                writer.writerow(["total " + kind] + ["%.4f" % value for value in values])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance of bias_gen's bias nets to the rails and to each class "
        "of nets, from signoff's rc netlist.")
    parser.add_argument("netlist", nargs="?", default=os.path.join(ROOT, EXTRACTED))
    parser.add_argument("--csv", help="also write the table here")
    args = parser.parse_args(argv)

    try:
        netlist = parse_netlist(args.netlist, CELL)
    except BalanceError as exc:
        print("bias_rails: error: %s" % exc, file=sys.stderr)
        return 1
    result, classes, reaches, table = rows(netlist)
    print_report(args.netlist, result, classes, reaches, table)
    if args.csv:
        try:
            write_csv(args.csv, result)
        except OSError as exc:
            print("bias_rails: error: cannot write %s: %s" % (args.csv, exc.strerror),
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
