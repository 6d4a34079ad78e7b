import os
import sys

import yaml


ROOT = os.path.abspath(globals().get("root", None) or os.getcwd())
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from lean_bias import sizing  # noqa: E402
from lean_bias.layout.draw import Drawer, snap  # noqa: E402
from lean_bias.layout.place import cont_col, guard_ring, tap_strip  # noqa: E402

OUT = globals().get("out", None) or os.path.join(ROOT, "build/gds/bias_gen.gds")
REC = globals().get("record", None) or os.path.join(ROOT, "sizing/bias_gen.yaml")

PORTS = ["VDD", "VSS", "TAIL", "DACG", "CMREF", "CMI", "VBLO", "VBRF"]
PCELL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "npn13G2": "npn13G2",
         "rppd": "rppd", "cap_cmim": "cmim"}

# One column of device bands, one leg after the other from the bottom. Each terminal leaves
# on a Metal2 stub at its own height to the Metal3 lane of its net on the right, so stubs
# never meet. A list is one row of abutted npn13G2 on the same nets.
COLUMN = [
    "MP1", "MP2", "MN1", "MN2", "Q1", "R2A", "R1", "R2B",
    ["Q2A", "Q2B", "Q2C", "Q2D"], ["Q2E", "Q2F", "Q2G", "Q2H"],
    "MS3", "MS1", "MS2",
    "MPT", "RFTAIL", "MNTD", "MNT",
    "MPD", "MNDD", "MNDS", "MPDD", "RFDAC",
    "MPC", "MNCD", "MNCS", "MNCI", "RDROP", "RFCMFB",
    "MPLX", "MPLN", "MPLS", "RLSET", "MNLD", "MNLR", "MPLR", "MPLF", "RFVBLO",
    "MPRX", "MPRN", "MPRS", "RRSET", "MNRD", "MNRR", "MPRR", "MPRF", "RFVBRF",
]

WIDE = 60.0         # a MOS with a wider Activ is turned, so the column stays narrow
BAND_GAP = 2.5      # between the wells and implants of neighbouring bands
VIA_OFF = 1.5       # from a band's right edge to the vias of its stubs
STUB_W = 0.5
LANE_W = 1.0
RAIL_W = 3.0        # VSS and VDD lanes
LANE_SPACE = 0.8
LANE_GAP = 2.0      # along a shared lane, between the ends of two nets
RING_W = 1.0
RING_CLEAR = 2.0
CAP_GAP = 3.0
CAP_STRAP_W = 2.0
CAP_STRAP_OFF = 17.0  # top-plate strap above the cap's middle, bottom-plate strap below
TAP_Y = -2.6        # tie strip below a MOS, from the bottom of its Activ
SOURCE_Y = -1.2     # source bar below a MOS


def um(v):
    return "%gu" % round(float(v), 4)


def load(path):
    rec = sizing.load(path)
    with open(path) as fh:
        nets = yaml.safe_load(fh)["nets"]
    devices = {}
    for group in rec.groups.values():
        for name in group.instances:
            devices[name] = (group.model, group.size)
    return devices, nets


class Column:
    def __init__(self, d, devices, nets):
        self.d = d
        self.devices = devices
        self.nets = nets
        self.y = 0.0
        self.right = 0.0
        self.stubs = []     # (net, y, x of the start, layer at the start, width)
        self.placed = []

    def pcell(self, name):
        model, size = self.devices[name]
        if model == "npn13G2":
            params = {"Nx": int(size["Nx"])}
        elif model == "rppd":
            params = {"w": um(size["w_um"]), "l": um(size["l_um"]), "b": int(size["b"])}
        elif model == "cap_cmim":
            params = {"w": um(size["w_um"]), "l": um(size["l_um"])}
        else:
            params = {"w": um(size["w_um"]), "l": um(size["l_um"]), "ng": int(size["ng"])}
        return self.d.pcell(PCELL[model], params)

    def stub(self, net, y, x, layer="Metal1", width=None):
        self.stubs.append((net, snap(y), snap(x), layer, width or STUB_W))
        self.right = max(self.right, x + 0.5)

    def band(self, item):
        if isinstance(item, list):
            top = self.npn_row(item, self.y)
            self.placed += item
        else:
            model = self.devices[item][0]
            if model == "rppd":
                top = self.resistor(item, self.y)
            elif model == "npn13G2":
                top = self.npn_row([item], self.y)
            elif self.activ_width(item) > WIDE:
                top = self.mos_turned(item, self.y)
            else:
                top = self.mos(item, self.y)
            self.placed.append(item)
        self.y = snap(top + BAND_GAP)

    # MOS
    def mos(self, name, y0):
        """The HV MOS PCell leaves its fingers apart, so sources join on a Metal1 bar below,
        drains on a Metal2 bar over the tops of their strips and gates on a poly bar above.
        A tie strip lies under the source bar."""
        d = self.d
        model = self.devices[name][0]
        drain, gate, source, bulk = self.nets[name]
        pmos = model == "sg13_hv_pmos"
        cell = self.pcell(name)
        strips = sorted((s.dbox for s in cell.each_shape(d.layer("Metal1"))), key=lambda b: b.left)
        fingers = sorted((s.dbox for s in cell.each_shape(d.layer("GatPoly"))), key=lambda b: b.left)
        wf = strips[0].top
        act_r = strips[-1].right + 0.07
        oy = snap(y0 - (TAP_Y - 0.3 - 0.62))
        d.place(cell, 0.0, oy)
        x_via = act_r + VIA_OFF

        # tie and wells
        tap_strip(d, 0.0, act_r, oy + TAP_Y, not pmos, x_via + 0.36)
        well = (-0.62, oy + TAP_Y - 0.3 - 0.62, act_r + 0.62, oy + wf + 1.1)
        d.rect("ThickGateOx", *well)
        if pmos:
            d.rect("NWell", *well)
        self.stub(bulk, oy + TAP_Y, x_via)

        # sources
        ys = oy + SOURCE_Y
        for s in strips[0::2]:
            d.rect("Metal1", s.left, ys, s.right, oy + 0.1)
        d.rect("Metal1", strips[0].left, ys - 0.2, x_via + 0.36, ys + 0.2)
        self.stub(source, ys, x_via)

        # drains
        if wf >= 1.0:
            yd, rows = oy + wf - 0.445, 2
        else:
            yd, rows = oy + wf / 2, 1
        for s in strips[1::2]:
            cx = s.center().x
            box = d.cut_array("Via1", cx, yd, 1, rows)
            d.rect("Metal1", cx - 0.145, box.bottom - 0.05, cx + 0.145, box.top + 0.05)
            d.rect("Metal2", cx - 0.145, box.bottom - 0.05, act_r, box.top + 0.05)
        self.stub(drain, yd, act_r, "Metal2")

        # gates
        yg = oy + wf + 0.55
        d.rect("GatPoly", fingers[0].left, oy + wf + 0.18, fingers[-1].right, oy + wf + 0.8)
        for f in fingers:
            count = max(1, min(8, int((f.width() - 0.3) / 0.5)))
            pitch = f.width() / count
            for i in range(count):
                cx = snap(f.left + (i + 0.5) * pitch)
                d.rect("Cont", cx - 0.08, yg - 0.08, cx + 0.08, yg + 0.08)
        d.rect("Metal1", fingers[0].left, yg - 0.15, x_via + 0.36, yg + 0.15)
        self.stub(gate, yg, x_via)
        return well[3]

    def activ_width(self, name):
        strips = [s.dbox for s in self.pcell(name).each_shape(self.d.layer("Metal1"))]
        return max(b.right for b in strips) + 0.07

    def mos_turned(self, name, y0):
        """A wide MOS is turned by 90 degrees. Sources and the tie join on Metal1 at the left
        and leave under the device, and the drain and gate bars run up its right side."""
        d = self.d
        drain, gate, source, bulk = self.nets[name]
        if source != bulk or self.devices[name][0] != "sg13_hv_nmos":
            raise ValueError("%s: only an NMOS with its bulk on its source is turned" % name)
        cell = self.pcell(name)
        local = sorted((s.dbox for s in cell.each_shape(d.layer("Metal1"))), key=lambda b: b.left)
        wf = local[0].top
        act_r = local[-1].right + 0.07
        ox = 3.52
        oy = snap(y0 + 1.7)
        trans = db.DTrans(db.DTrans.R270, db.DVector(ox, oy + act_r))
        d.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        strips = [b.transformed(trans) for b in local]
        fingers = [s.dbox.transformed(trans) for s in cell.each_shape(d.layer("GatPoly"))]
        fingers.sort(key=lambda b: b.bottom)
        x_via = ox + wf + 0.8 + VIA_OFF
        y_route = oy - 1.5
        top = oy + act_r

        # tie and well
        d.rect("Activ", ox - 2.9, oy, ox - 2.3, top)
        d.rect("pSD", ox - 3.1, oy - 0.2, ox - 2.1, top + 0.2)
        cont_col(d, oy + 0.1, top - 0.1, ox - 2.6)
        d.rect("Metal1", ox - 2.8, y_route - 0.2, ox - 2.4, top)
        d.rect("ThickGateOx", ox - 3.52, oy - 0.62, ox + wf + 1.1, top + 0.62)

        # sources, out under the device on a wide bar: the sink's whole current flows here,
        # and every ohm of it degenerates the sink against its diode
        for s in strips[0::2]:
            d.rect("Metal1", ox - 1.4, s.bottom, s.left + 0.1, s.top)
        d.rect("Metal1", ox - 2.8, y_route - 0.5, ox - 1.0, strips[0].top)
        d.rect("Metal1", ox - 2.8, y_route - 0.5, x_via + 0.36, y_route + 0.5)
        for x in range(int((x_via - ox + 2.0) / 0.6)):
            d.cut_array("Via1", ox - 2.2 + 0.6 * x, y_route, 1, 2)
        d.rect("Metal2", ox - 2.8, y_route - 0.5, x_via + 0.36, y_route + 0.5)
        self.stub(source, y_route, x_via, "Metal2", 1.0)

        # drains
        x_drain = ox + wf - 0.445
        odd = strips[1::2]
        for s in odd:
            box = d.cut_array("Via1", x_drain, s.center().y, 2, 1)
            d.rect("Metal1", box.left - 0.05, s.center().y - 0.145, box.right + 0.05,
                   s.center().y + 0.145)
        ys = [s.center().y for s in odd]
        d.rect("Metal2", ox + wf - 0.8, min(ys) - 0.145, ox + wf - 0.09, max(ys) + 0.145)
        y_drain = ys[len(ys) // 2]
        self.stub(drain, y_drain, ox + wf - 0.09, "Metal2")

        # gates
        x_gate = ox + wf + 0.55
        d.rect("GatPoly", ox + wf + 0.18, fingers[0].bottom, ox + wf + 0.8, fingers[-1].top)
        for f in fingers:
            count = max(1, min(8, int((f.height() - 0.3) / 0.5)))
            pitch = f.height() / count
            for i in range(count):
                cy = snap(f.bottom + (i + 0.5) * pitch)
                d.rect("Cont", x_gate - 0.08, cy - 0.08, x_gate + 0.08, cy + 0.08)
        d.rect("Metal1", x_gate - 0.15, fingers[0].bottom, x_gate + 0.15, fingers[-1].top)
        y_gate = min((f.center().y for f in fingers), key=lambda y: abs(y - y_drain - 1.19))
        d.rect("Metal1", x_gate - 0.15, y_gate - 0.15, x_via + 0.36, y_gate + 0.15)
        self.stub(gate, y_gate, x_via)
        return top + 0.62

    # NPN
    def npn_row(self, names, y0):
        d = self.d
        cell = self.pcell(names[0])
        bb = cell.dbbox()
        b_pin, c_pin = d.pins(cell, "Metal1.pin")
        e_m2 = [s.dbox for s in cell.each_shape(d.layer("Metal2"))][0]
        oy = snap(y0 - (bb.bottom - 1.5))
        x = 0.0
        for name in names:
            d.place(cell, x - bb.left, oy)
            x += bb.width()
        row_r = x
        first, last = -bb.left, row_r - bb.right
        collector, base, emitter, substrate = self.nets[names[0]]
        if collector != base or any(self.nets[n] != self.nets[names[0]] for n in names):
            raise ValueError("%s: an npn row is drawn for diodes on the same nets" % names)

        # collector and base
        x_join = row_r + 1.0
        d.rect("Metal1", first + c_pin.left, oy + c_pin.bottom, x_join + 0.3, oy + c_pin.top)
        d.rect("Metal1", first + b_pin.left, oy + b_pin.bottom, x_join + 0.3, oy + b_pin.top)
        d.rect("Metal1", x_join - 0.3, oy + b_pin.bottom, x_join + 0.3, oy + c_pin.top)
        self.stub(collector, oy + c_pin.center().y, x_join)

        # emitters and tie
        d.rect("Metal2", first + e_m2.left, oy + e_m2.bottom, last + e_m2.right, oy + e_m2.top)
        self.stub(emitter, oy + e_m2.center().y, last + e_m2.right, "Metal2")

        yt = oy + bb.bottom - 1.0
        tap_strip(d, 0.0, row_r, yt, True, x_join + 0.36)
        self.stub(substrate, yt, x_join)
        return oy + bb.top

    # RPPD
    def resistor(self, name, y0):
        """The rppd is turned, so its segments run along x. A pin whose stub would pass or
        crowd the other pin jogs up on Metal1 first."""
        d = self.d
        cell = self.pcell(name)
        bb = cell.dbbox()
        trans = db.DTrans(db.DTrans.R90, db.DVector(bb.top, y0 - bb.left))
        d.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        body = bb.transformed(trans)
        pins = [p.transformed(trans) for p in d.pins(cell, "Metal1.pin")]
        pins.sort(key=lambda p: (p.center().x, p.center().y))
        top = body.top
        for pin, net in zip(pins, self.nets[name][:2]):
            c = pin.center()
            crowded = any(abs(o.center().y - c.y) < 1.5
                          and (o.center().x > c.x + 1.0
                               or (abs(o.center().x - c.x) <= 1.0 and o.center().y < c.y))
                          for o in pins if o is not pin)
            y = c.y
            if crowded:
                y = top + 1.0
                d.rect("Metal1", c.x - 0.15, c.y, c.x + 0.15, y + 0.2)
                top = y + 0.3
            self.stub(net, y, c.x)
        self.right = max(self.right, body.right)
        return top


def members(item, devices):
    """A COLUMN entry as placed: a row of npn13G2 whole, an rppd chain NAME_1.. NAME_n each."""
    if isinstance(item, list) or item in devices:
        return [item]
    chain = sorted((name for name in devices if name.startswith(item + "_")),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not chain:
        raise ValueError("%s is neither a device nor a chain of the record" % item)
    return chain


def main():
    devices, nets = load(REC)
    d = Drawer("bias_gen")
    col = Column(d, devices, nets)
    for item in COLUMN:
        for name in members(item, devices):
            col.band(name)
    caps = sorted(n for n, (m, _) in devices.items() if m == "cap_cmim")
    missing = set(devices) - set(col.placed) - set(caps)
    if missing or len(col.placed) != len(set(col.placed)):
        raise ValueError("column places %s; missing %s" % (col.placed, sorted(missing)))
    top = col.y - BAND_GAP

    # CAP COLUMN
    cap_cell = col.pcell(caps[0])
    cb = cap_cell.dbbox()
    spans = {}
    for net, y, _, _, _ in col.stubs:
        spans.setdefault(net, []).append(y)

    def cap_key(name):
        ys = spans.get(nets[name][0], [0.0])
        return (sum(ys) / len(ys), name)

    caps.sort(key=cap_key)
    cap_y = {}
    straps = []         # (net, y, layer)
    for index, name in enumerate(caps):
        y = snap(index * (cb.height() + CAP_GAP) - cb.bottom)
        cap_y[name] = y
        yc = y + cb.center().y
        plate, rail = nets[name]
        straps.append((plate, snap(yc + CAP_STRAP_OFF), "TopMetal1"))
        straps.append((rail, snap(yc - CAP_STRAP_OFF), "Metal5"))
        spans.setdefault(plate, []).append(yc + CAP_STRAP_OFF)
        spans.setdefault(rail, []).append(yc - CAP_STRAP_OFF)

    # LANES
    ring = [-RING_CLEAR - RING_W, -RING_CLEAR - RING_W, col.right + RING_CLEAR + RING_W,
            top + RING_CLEAR + RING_W]
    lane_x = {"VSS": ring[2] - RING_W / 2}
    lane_x["VDD"] = lane_x["VSS"] + RAIL_W + LANE_SPACE
    spans["VSS"] += [ring[1], ring[3]]
    lanes = []      # top end of the last net on each lane
    x0 = lane_x["VDD"] + RAIL_W / 2 + LANE_SPACE + LANE_W / 2
    for net in sorted((n for n in spans if n not in lane_x), key=lambda n: (min(spans[n]), n)):
        lo, hi = min(spans[net]), max(spans[net])
        for index, end in enumerate(lanes):
            if end + LANE_GAP < lo:
                lanes[index] = hi
                break
        else:
            index = len(lanes)
            lanes.append(hi)
        lane_x[net] = x0 + index * (LANE_W + LANE_SPACE)
    for net, ys in sorted(spans.items()):
        w = RAIL_W if net in ("VSS", "VDD") else LANE_W
        x = lane_x[net]
        d.rect("Metal3", x - w / 2, min(ys) - 0.6, x + w / 2, max(ys) + 0.6, net=net)

    # STUBS
    for net, y, x, layer, width in col.stubs:
        if layer == "Metal1":
            d.via("Metal1", x, y, 2, 1, net)
        d.rect("Metal2", x, y - width / 2, lane_x[net] + 0.36, y + width / 2, net=net)
        d.via("Metal2", lane_x[net], y, 2, 1 if width <= STUB_W else 2, net)

    # GUARD RING
    # Ties from the ring to the VSS lane only where no stub passes.
    guard_ring(d, *ring, RING_W)
    stub_ys = sorted(y for _, y, _, _, _ in col.stubs)
    y = ring[1] + 2.0
    while y < ring[3] - 2.0:
        if all(abs(y - s) > 1.4 for s in stub_ys):
            d.stack("Metal1", "Metal3", lane_x["VSS"], y, 2, 2, "VSS")
            y += 20.0
        else:
            y += 0.5

    # CAPS
    x_cap = snap(max(lane_x.values()) + LANE_W / 2 + 6.0 - cb.left)
    for name in caps:
        d.place(cap_cell, x_cap, cap_y[name])
    for net, y, layer in straps:
        x = lane_x[net]
        if layer == "TopMetal1":
            d.stack("Metal3", "TopMetal1", x, y, 2, 2, net)
            d.rect("TopMetal1", x - 0.82, y - CAP_STRAP_W / 2, x_cap + 5.0,
                   y + CAP_STRAP_W / 2, net=net)
        else:
            d.stack("Metal3", "Metal5", x, y, 2, 2, net)
            d.rect("Metal5", x - 0.5, y - CAP_STRAP_W / 2, x_cap + cb.left + 1.0,
                   y + CAP_STRAP_W / 2, net=net)

    # PORTS
    for net in PORTS:
        d.label("Metal3", net, lane_x[net], (min(spans[net]) + max(spans[net])) / 2)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    right = x_cap + cb.right
    height = max(ring[3], cap_y[caps[-1]] + cb.top) - min(ring[1], cb.bottom)
    d.write(OUT, os.path.splitext(OUT)[0] + ".routes.json",
            extra={"ring_um": ring, "width_um": right - ring[0], "height_um": height})


main()
