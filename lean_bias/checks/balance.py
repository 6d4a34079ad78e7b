import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

import numpy

FEMTO = 1e-15
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)", re.IGNORECASE)
# Magic numbers its devices X0.. and keeps a schematic name where it has one (XQ1)
LINE_KIND = re.compile(r"(X|Rw|Cw|Rfloat)\d+|(X)[A-Za-z]\w*")
DEVICE_NODES = {"rppd": (3,), "cap_cmim": (2, 3), "npn13g2": (4,), "sg13_hv_nmos": (4,),
                "sg13_hv_pmos": (4,)}
LIMIT_KEYS = ("pair_limit_pct", "coupling_limit_ff", "cap_return_limit_ohm")
CELL_KEYS = ("pairs", "lo", "into", "ground")


class BalanceError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    path: str
    cell: str = ""
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    nodes: set = field(default_factory=set)

    def nets(self):
        return {net_of(node) for node in self.nodes}


@dataclass
class Figure:
    cell: str
    label: str
    value: float
    limit: float
    text: str
    limit_text: str

    @property
    def passed(self):
        return abs(self.value) <= self.limit

    def line(self):
        return "%s %s: %s (limit %s) %s" % (self.cell, self.label, self.text, self.limit_text,
                                            "PASS" if self.passed else "FAIL")


def net_of(node):
    return node.split("__label", 1)[0].upper()


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALES[match[2].lower()]


def parse_netlist(path, cell):
    try:
        with open(path) as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise BalanceError("cannot read netlist %s: %s" % (path, exc))
    netlist = Netlist(path=str(path))
    state = "before"
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = "%s:%d" % (path, number)
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0]

        # subcircuit bounds
        if head.lower() == ".subckt":
            if state != "before" or len(fields) < 2:
                raise BalanceError("%s: unexpected .subckt" % where)
            if fields[1] != cell:
                raise BalanceError("%s: .subckt %s, expected %s" % (where, fields[1], cell))
            netlist.cell = fields[1]
            netlist.nodes.update(fields[2:])
            state = "inside"
            continue
        if head.lower() == ".ends":
            if state != "inside":
                raise BalanceError("%s: .ends without .subckt" % where)
            state = "after"
            continue
        if state != "inside":
            raise BalanceError("%s: line outside .subckt %s: %s" % (where, cell, line.strip()))

        # devices and wires
        match = LINE_KIND.fullmatch(head)
        if not match:
            raise BalanceError("%s: unknown line kind: %s" % (where, line.strip()))
        kind = match[1] or match[2]
        if kind == "X":
            netlist.devices.append(parse_device(fields, where))
            netlist.nodes.update(netlist.devices[-1].nodes)
            continue
        if len(fields) != 4:
            raise BalanceError("%s: %s needs two nodes and a value: %s" % (
                where, head, line.strip()))
        value = parse_value(fields[3])
        if value is None:
            raise BalanceError("%s: %s value %r is not a number" % (where, head, fields[3]))
        # Magic ties each floating node to 0 through an Rfloat of 1e15 ohm; no figure uses them.
        if kind == "Rfloat":
            continue
        netlist.nodes.update(fields[1:3])
        target = netlist.resistors if kind == "Rw" else netlist.capacitors
        target.append((head, fields[1], fields[2], value))

    if state == "before":
        raise BalanceError("%s: no .subckt %s" % (path, cell))
    if state == "inside":
        raise BalanceError("%s: .subckt %s has no .ends" % (path, cell))
    return netlist


def parse_device(fields, where):
    first_param = next((i for i, token in enumerate(fields) if "=" in token), len(fields))
    plain, params = fields[1:first_param], fields[first_param:]
    if not plain or any("=" not in token for token in params):
        raise BalanceError("%s: garbled device line: %s" % (where, " ".join(fields)))
    model, nodes = plain[-1], plain[:-1]
    counts = DEVICE_NODES.get(model.lower())
    if counts is None:
        raise BalanceError("%s: unknown device model %s" % (where, model))
    if len(nodes) not in counts:
        raise BalanceError("%s: %s has %d nodes, a %s has %s" % (
            where, fields[0], len(nodes), model, " or ".join(map(str, counts))))
    return Device(fields[0], nodes, model, dict(token.split("=", 1) for token in params))


def wiring_capacitance(netlist, net):
    total = sum(value for _, a, b, value in netlist.capacitors
                if (net_of(a) == net) != (net_of(b) == net))
    return total / FEMTO


def imbalance_pct(p, n):
    if p + n <= 0:
        raise BalanceError("no wiring capacitance on the pair (%g and %g fF)" % (p, n))
    return 100 * (p - n) / ((p + n) / 2)


def coupling(netlist, first, second):
    total = sum(value for _, a, b, value in netlist.capacitors
                if {net_of(a), net_of(b)} == {first, second} and first != second)
    return total / FEMTO


def differential_coupling(netlist, lo, into):
    (lo_p, lo_n), (x_p, x_n) = lo, into
    return (coupling(netlist, lo_p, x_p) + coupling(netlist, lo_n, x_n)
            - coupling(netlist, lo_p, x_n) - coupling(netlist, lo_n, x_p))


def return_resistance(netlist, node, port):
    net = net_of(port)
    edges = [(name, a, b, ohm) for name, a, b, ohm in netlist.resistors
             if net_of(a) == net and net_of(b) == net]
    return resistance_between(edges, node, port, "%s: net %s" % (netlist.path, net))


def resistance_between(edges, node, port, where):
    """Ohm from node to port through edges (name, a, b, ohm); inf where no path joins them."""
    if node == port:
        return 0.0

    # resistor graph
    neighbours = {}
    for name, a, b, ohm in edges:
        if a == b:
            continue
        if ohm <= 0:
            raise BalanceError("%s: %s has %g ohm; nodal analysis needs a positive value"
                               % (where, name, ohm))
        neighbours.setdefault(a, []).append((b, 1 / ohm))
        neighbours.setdefault(b, []).append((a, 1 / ohm))

    # nodes that reach the port
    reached, queue = {port}, [port]
    while queue:
        for other, _ in neighbours.get(queue.pop(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if node not in reached:
        return math.inf

    # nodal analysis, 1 A into the node
    index = {name: i for i, name in enumerate(sorted(reached - {port}))}
    conductance = numpy.zeros((len(index), len(index)))
    for a in index:
        for b, siemens in neighbours[a]:
            conductance[index[a], index[a]] += siemens
            if b != port:
                conductance[index[a], index[b]] -= siemens
    current = numpy.zeros(len(index))
    current[index[node]] = 1.0
    try:
        return float(numpy.linalg.solve(conductance, current)[index[node]])
    except numpy.linalg.LinAlgError as exc:
        raise BalanceError("%s: nodal analysis failed: %s" % (where, exc))


def cap_bottoms(netlist):
    return [(device.name, device.nodes[1]) for device in netlist.devices
            if device.model.lower() == "cap_cmim"]


def worst(figures):
    return max(figures, key=lambda figure: abs(figure.value) / figure.limit)


def check_cell(netlist, entry, limits):
    cell = netlist.cell
    named = [net for pair in entry["pairs"] + entry["into"] + [entry["lo"]] for net in pair]
    missing = sorted({net.upper() for net in named + [entry["ground"]]} - netlist.nets())
    if missing:
        raise BalanceError("%s: no net %s in the netlist" % (netlist.path, ", ".join(missing)))
    if entry["ground"] not in netlist.nodes:
        raise BalanceError("%s: no ground port node %s" % (netlist.path, entry["ground"]))
    figures = []

    # pair balance, R17
    pair_limit = limits["pair_limit_pct"]
    for p_net, n_net in entry["pairs"]:
        p = wiring_capacitance(netlist, p_net.upper())
        n = wiring_capacitance(netlist, n_net.upper())
        value = imbalance_pct(p, n)
        figures.append(Figure(cell, "wiring C %s/%s" % (p_net, n_net), value, pair_limit,
                              "%.2f / %.2f fF, imbalance %+.2f %%" % (p, n, value),
                              "%.2f %%" % pair_limit))

    # LO coupling, R17
    coupling_limit = limits["coupling_limit_ff"]
    lo = [net.upper() for net in entry["lo"]]
    for into in entry["into"]:
        value = differential_coupling(netlist, lo, [net.upper() for net in into])
        figures.append(Figure(cell, "LO coupling %s/%s into %s/%s" % (*entry["lo"], *into),
                              value, coupling_limit, "%+.3f fF" % value,
                              "%.3f fF" % coupling_limit))

    # cap return, R18
    return_limit = limits["cap_return_limit_ohm"]
    for name, bottom in cap_bottoms(netlist):
        value = return_resistance(netlist, bottom, entry["ground"])
        text = "open" if math.isinf(value) else "%.2f ohm" % value
        figures.append(Figure(cell, "cap return %s %s to %s" % (name, bottom, entry["ground"]),
                              value, return_limit, text, "%.2f ohm" % return_limit))

    if not figures:
        raise BalanceError("the config gives cell %s no figure to check" % cell)
    return figures


def read_toml(path, what):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except OSError as exc:
        raise BalanceError("cannot read %s %s: %s" % (what, path, exc.strerror))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise BalanceError("%s %s is not valid TOML: %s" % (what, path, exc))


def is_pair(value):
    return (isinstance(value, list) and len(value) == 2
            and all(isinstance(net, str) and net for net in value))


def load_config(path):
    data = read_toml(path, "balance config")
    if not isinstance(data.get("netlist"), str) or "{cell}" not in data["netlist"]:
        raise BalanceError("%s: netlist must be a path template with {cell}" % path)
    for key in LIMIT_KEYS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise BalanceError("%s: %s must be a positive number" % (path, key))

    entries = data.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise BalanceError("%s: cell must be a list of [[cell]] tables" % path)
    cells = {}
    for entry in entries:
        name = entry.get("name")
        if "none" in entry:
            # a cell with nothing to balance names why, and carries no other key
            if not isinstance(entry["none"], str) or not entry["none"].strip() \
                    or set(entry) != {"name", "none"} or not isinstance(name, str):
                raise BalanceError("%s: cell %s: none takes a reason and no other key"
                                   % (path, name))
            cells[name] = entry
            continue
        lacking = [key for key in CELL_KEYS if key not in entry]
        if not isinstance(name, str) or lacking:
            raise BalanceError("%s: cell %s lacks %s" % (
                path, name, ", ".join(lacking or ["name"])))
        if (not all(map(is_pair, entry["pairs"])) or not is_pair(entry["lo"])
                or not all(map(is_pair, entry["into"])) or not isinstance(entry["ground"], str)):
            raise BalanceError("%s: cell %s: pairs, into hold [P, N] lists, lo is one, "
                               "ground a node name" % (path, name))
        cells[name] = entry
    data["cells"] = cells
    return data


def signoff_cells(path):
    library = read_toml(path, "signoff config").get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise BalanceError("%s: [library] cells must list at least one cell" % path)
    return cells


def run(config_path, signoff_path, root):
    config = load_config(config_path)
    cells = signoff_cells(signoff_path)
    figures, errors = [], []
    for cell in cells:
        try:
            entry = config["cells"].get(cell)
            if entry is None:
                raise BalanceError("no entry for cell %s in %s" % (cell, config_path))
            if "none" in entry:
                print("%s: N/A: %s" % (cell, entry["none"]))
                continue
            path = os.path.join(root, config["netlist"].format(cell=cell))
            figures.extend(check_cell(parse_netlist(path, cell), entry, config))
        except BalanceError as exc:
            errors.append("%s: ERROR: %s" % (cell, exc))
    return figures, errors


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m lean_bias.checks.balance",
                                 description="P/N balance of the signed-off cells' rc netlists "
                                 "(design review R17, R18). Relative paths are taken from --root.")
    ap.add_argument("--config", default="layout/balance.toml")
    ap.add_argument("--signoff", default="signoff/rx_mixer.toml")
    ap.add_argument("--root", default=".")
    args = ap.parse_args(argv)

    try:
        figures, errors = run(os.path.join(args.root, args.config),
                              os.path.join(args.root, args.signoff), args.root)
    except BalanceError as exc:
        print("ERROR: %s" % exc)
        print("BALANCE ERROR")
        return 2

    for item in figures:
        print(item.line())
    for line in errors:
        print(line)
    if errors:
        print("BALANCE ERROR: %d cells not checked" % len(errors))
        return 2

    misses = [item for item in figures if not item.passed]
    if misses:
        top = worst(misses)
        print("BALANCE FAIL: %d of %d figures miss; worst %s %s" % (
            len(misses), len(figures), top.cell, top.label))
        return 1
    print("BALANCE PASS: %d figures" % len(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
