from .sizing import metres

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SYMBOLS = {
    "sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "npn13G2": "sg13g2_pr/npn13G2.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
}
# pin offsets of each kit symbol, in the order of a Device's nodes; True: label to the right
PINS = {
    "sg13_hv_nmos": [(20, -30, True), (-20, 0, False), (20, 30, True), (20, 0, True)],
    "sg13_hv_pmos": [(20, 30, True), (-20, 0, False), (20, -30, True), (20, 0, True)],
    "npn13G2": [(20, -30, True), (-20, 0, False), (20, 30, True), (20, 0, True)],
    "rppd": [(0, -30, True), (0, 30, True)],
    "cap_cmim": [(0, -30, True), (0, 30, True)],
}
PITCH = 200
COLUMNS = 10


class SchematicError(ValueError):
    pass


def attributes(device):
    size = device.size
    if device.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return ["l=%s" % metres(size["l_um"]), "w=%s" % metres(size["w_um"]),
                "ng=%d" % size["ng"], "m=1", "model=%s" % device.model, "spiceprefix=X"]
    if device.model == "npn13G2":
        return ["model=npn13G2", "spiceprefix=X", "Nx=%d" % size["Nx"]]
    if device.model == "rppd":
        return ["w=%s" % metres(size["w_um"]), "l=%s" % metres(size["l_um"]), "model=rppd",
                "body=%s" % device.nodes[2], "spiceprefix=X", "b=%d" % size["b"], "m=1"]
    if device.model == "cap_cmim":
        return ["model=cap_cmim", "w=%s" % metres(size["w_um"]), "l=%s" % metres(size["l_um"]),
                "m=1", "spiceprefix=X"]
    raise SchematicError("%s: no symbol for model %s" % (device.name, device.model))


def text(devices, ports, notes=()):
    """An xschem schematic of the devices, each pin on a net label; ports as iopins."""
    out = [HEADER]
    label = 0
    for index, device in enumerate(devices):
        if device.model not in SYMBOLS:
            raise SchematicError("%s: no symbol for model %s" % (device.name, device.model))
        pins = PINS[device.model]
        nets = device.nodes[:len(pins)]
        if len(nets) != len(pins):
            raise SchematicError("%s: %d nodes for %d pins" % (device.name, len(nets), len(pins)))
        x, y = (index % COLUMNS) * PITCH, (index // COLUMNS) * PITCH
        out.append("C {%s} %d %d 0 0 {name=%s\n%s\n}\n"
                   % (SYMBOLS[device.model], x, y, device.name, "\n".join(attributes(device))))
        for (dx, dy, right), net in zip(pins, nets):
            label += 1
            out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}\n"
                       % (x + dx, y + dy, 1 if right else 0, label, net))
    for index, port in enumerate(ports):
        out.append("C {iopin.sym} -300 %d 0 0 {name=p%d lab=%s}\n"
                   % (-300 + 60 * index, index + 1, port))
    for index, note in enumerate(notes):
        out.append("T {%s} -300 %d 0 0 0 0.4 0.4 {}\n" % (note, -460 - 40 * index))
    return "".join(out)


def symbol(ports):
    """A box symbol with every port as an inout pin on its left side."""
    height = 40 * (len(ports) + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}\n",
             'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n'
             "V {}\nS {}\nE {}\n",
             "L 4 -120 0 120 0 {}\nL 4 120 0 120 %d {}\nL 4 120 %d -120 %d {}\n"
             "L 4 -120 %d -120 0 {}\n" % (height, height, height, height)]
    for index, port in enumerate(ports):
        y = 40 * (index + 1)
        lines.append("L 7 -140 %d -120 %d {}\n" % (y, y))
        lines.append("B 5 -142.5 %g -137.5 %g {name=%s dir=inout}\n" % (y - 2.5, y + 2.5, port))
        lines.append("T {%s} -115 %d 0 0 0.2 0.2 {}\n" % (port, y - 8))
    lines.append("T {@symname} -60 %d 0 0 0.3 0.3 {}\n" % (height // 2 - 10))
    lines.append("T {@name} 0 -20 0 0 0.2 0.2 {}\n")
    return "".join(lines)
