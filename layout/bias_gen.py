import os
import sys

import yaml


ROOT = os.path.abspath(globals().get("root", None) or os.getcwd())
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from lean_bias import sizing  # noqa: E402
from lean_bias.layout.draw import Drawer, snap  # noqa: E402
from lean_bias.layout.place import cont_col, cont_row, gate_bar, guard_ring  # noqa: E402
from lean_bias.layout.rails import referenced_to_vdd  # noqa: E402

OUT = globals().get("out", None) or os.path.join(ROOT, "build/gds/bias_gen.gds")
REC = globals().get("record", None) or os.path.join(ROOT, "sizing/bias_gen.yaml")

PORTS = ["VDD", "VSS", "TAIL", "DACG", "CMREF", "CMI", "VBLO", "VBRF"]
PCELL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "npn13G2": "npn13G2",
         "rppd": "rppd", "cap_cmim": "cmim"}

# Nets referenced to VDD leave their devices to the right, onto Metal3 lanes over an NWell tied
# to VDD between VDD rails; every other net leaves to the left, onto lanes between VSS rails.
# So no lane of one kind ever runs beside a lane of the other.

# Interleaved pairs (fingers or units alternate) and the common-centroid reference.
PAIRS = [("MP1", "MP2"), ("MN1", "MN2")]
CENTRE, AROUND, SENSE = "Q1", "Q2", "QS"

WIDE = 60.0         # a MOS with a wider Activ is drawn as several rows of fingers
BAND_GAP = 2.5      # between the wells and implants of neighbouring bands
VIA_OFF = 1.5       # from a band's edge to the vias of its stubs
UNIT_GAP = 1.4      # between the Activ of two units of an interleaved pair
STUB_W = 0.5
BAR_PITCH = 0.8     # Metal2 bars of a band's drains, and of its sources but the first
LANE_W = 1.0
RAIL_W = 3.0
LANE_SPACE = 0.8
LANE_GAP = 2.0      # along a shared lane, between the ends of two nets
RING_W = 1.0
RING_CLEAR = 2.0
WELL_CLEAR = 2.5    # from the ring to the NWell under the VDD lanes
CAP_GAP = 3.0
CAP_STRAP_W = 2.0
CAP_STRAP_OFF = 17.0  # top-plate branch above a cap's middle, bottom-plate strap below
SPINE_W = 10.0      # TopMetal1 joining the top plates of the caps on one line
SHEET_OVER = 9.0    # Metal5 sheet beyond each cap column: past Magic's 8 um side halo
CAP_CLEAR = 10.0    # from the outer rail to the caps
TAP_Y = -2.6        # tie strip below a MOS, from the bottom of its Activ
SOURCE_Y = -1.2     # first source bar below a MOS
SOURCE_W = 0.8
NPN_CHANNEL = 3.0   # between rows of the reference, for the A and C lines


def um(v):
    return "%gu" % round(float(v), 4)


def side(net):
    return "R" if referenced_to_vdd(net) else "L"


def load(path):
    rec = sizing.load(path)
    with open(path) as fh:
        nets = yaml.safe_load(fh)["nets"]
    devices = {}
    order = []
    for group in rec.groups.values():
        for name in group.instances:
            devices[name] = (group.model, dict(group.size))
            order.append(name)
    return devices, nets, order


class Column:
    def __init__(self, d, devices, nets):
        self.d = d
        self.devices = devices
        self.nets = nets
        self.y = 0.0
        self.right = 0.0
        self.stubs = []     # (net, y, x of the via, layer at the via, width)
        self.placed = []
        self.vdd_wells = []  # (top, bottom) of PMOS bands on VDD, widened to the column's edge

    def pcell(self, model, size):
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

    def advance(self, top):
        self.y = snap(top + BAND_GAP)

    # MOS
    def strips(self, cell):
        d = self.d
        strips = sorted((s.dbox for s in cell.each_shape(d.layer("Metal1"))), key=lambda b: b.left)
        fingers = sorted((s.dbox for s in cell.each_shape(d.layer("GatPoly"))),
                         key=lambda b: b.left)
        return strips, fingers

    def mos(self, name):
        """One device, in rows of at most WIDE of Activ, each a band of its own."""
        model, size = self.devices[name]
        drain, gate, source, bulk = self.nets[name]
        strips, _ = self.strips(self.pcell(model, size))
        per = size["w_um"] / size["ng"]
        rows = max(1, -(-(strips[-1].right + 0.07) // WIDE))
        left = int(size["ng"])
        for row in range(int(rows)):
            ng = -(-left // (int(rows) - row))
            left -= ng
            cell = self.pcell(model, dict(size, w_um=round(per * ng, 4), ng=ng))
            strips, _ = self.strips(cell)
            nets = [source if k % 2 == 0 else drain for k in range(len(strips))]
            self.advance(self.mos_band([(cell, nets)], gate, bulk, model, self.y))
        self.placed.append(name)

    def pair(self, first, second):
        """Two devices on one gate, finger by finger: one cell whose drains alternate when the
        sources are shared, else single-finger units in the order A B B A."""
        (model, size_a), (_, size_b) = self.devices[first], self.devices[second]
        d_a, gate, s_a, bulk = self.nets[first]
        d_b, _, s_b, _ = self.nets[second]
        if size_a != size_b or self.nets[second][1] != gate or self.nets[second][3] != bulk:
            raise ValueError("%s, %s: a pair needs equal sizes, one gate and one bulk"
                             % (first, second))
        ng = int(size_a["ng"])
        if s_a == s_b:
            cell = self.pcell(model, dict(size_a, w_um=2 * size_a["w_um"], ng=2 * ng))
            strips, _ = self.strips(cell)
            nets = [s_a if k % 2 == 0 else (d_a if (k // 2) % 2 == 0 else d_b)
                    for k in range(len(strips))]
            parts = [(cell, nets)]
        else:
            cell = self.pcell(model, dict(size_a, w_um=size_a["w_um"] / ng, ng=1))
            order = ([first, second, second, first] * ng)[:2 * ng]
            if ng % 2:
                order = [first, second] * ng
            parts = []
            for unit in order:
                d_n, _, s_n, _ = self.nets[unit]
                parts.append((cell, [s_n, d_n]))
        self.advance(self.mos_band(parts, gate, bulk, model, self.y))
        self.placed += [first, second]

    def mos_band(self, parts, gate, bulk, model, y0):
        """Units of one gate and bulk side by side. The HV MOS PCell leaves its fingers apart,
        so the first source net joins on a Metal1 bar below, every other source or drain net on
        a Metal2 bar of its own across the strips, and the gates on a poly bar above. A tie
        strip lies under the source bar."""
        d = self.d
        pmos = model == "sg13_hv_pmos"
        oy = snap(y0 - (TAP_Y - 0.3 - 0.62))
        placed, fingers = [], []
        x = 0.0
        for cell, nets in parts:
            strips, polys = self.strips(cell)
            d.place(cell, x, oy)
            placed += [(b.moved(x, oy), net) for b, net in zip(strips, nets)]
            fingers += [b.moved(x, oy) for b in polys]
            x = snap(x + strips[-1].right + 0.07 + UNIT_GAP)
        act_r = placed[-1][0].right + 0.07
        wf = placed[0][0].top - oy
        x_via = {"L": -VIA_OFF, "R": act_r + VIA_OFF}

        def reach(net, lo, hi):
            return (min(lo, x_via["L"] - 0.36), hi) if side(net) == "L" else \
                (lo, max(hi, x_via["R"] + 0.36))

        # tie and wells
        yt = oy + TAP_Y
        d.rect("Activ", 0.0, yt - 0.3, act_r, yt + 0.3)
        if not pmos:
            d.rect("pSD", -0.2, yt - 0.5, act_r + 0.2, yt + 0.5)
        cont_row(d, 0.1, act_r - 0.1, yt)
        lo, hi = reach(bulk, 0.0, act_r)
        d.rect("Metal1", lo, yt - 0.2, hi, yt + 0.2)
        self.stub(bulk, yt, x_via[side(bulk)])
        well = (-0.62, yt - 0.92, act_r + 0.62, oy + wf + 1.1)
        self.right = max(self.right, well[2] + 0.5)
        d.rect("ThickGateOx", *well)
        if pmos:
            d.rect("NWell", *well)
            if bulk == "VDD":
                self.vdd_wells.append((well[2], well[1], well[3]))

        # sources and drains
        nets = []
        for _, net in placed:
            if net not in nets:
                nets.append(net)
        first = nets[0]
        ys = oy + SOURCE_Y
        own = [b for b, net in placed if net == first]
        for b in own:
            d.rect("Metal1", b.left, ys, b.right, oy + 0.1)
        lo, hi = reach(first, own[0].left, own[-1].right)
        d.rect("Metal1", lo, ys - SOURCE_W / 2, hi, ys + SOURCE_W / 2)
        wide = len(own) > 8
        if wide:
            # a wide bar doubled on Metal2, since a sink's whole current flows in it
            d.rect("Metal2", lo, ys - SOURCE_W / 2, hi, ys + SOURCE_W / 2)
            for k in range(int((hi - lo - 0.6) / 0.6)):
                d.cut_array("Via1", lo + 0.4 + 0.6 * k, ys, 1, 2)
        self.stub(first, ys, x_via[side(first)], "Metal2" if wide else "Metal1",
                  1.0 if wide else None)
        others = nets[1:]
        single = len(others) == 1
        for index, net in enumerate(others):
            if single and wf < 1.0:
                yd, rows = oy + wf / 2, 1
            elif single:
                yd, rows = oy + wf - 0.445, 2
            else:
                yd, rows = oy + wf - 0.35 - BAR_PITCH * index, 1
            if rows and not single and yd - 0.2 < oy + 0.1:
                raise ValueError("%s: %d nets across fingers of %.2f um" % (net, len(nets), wf))
            own = [b for b, n in placed if n == net]
            box = None
            for b in own:
                cx = b.center().x
                box = d.cut_array("Via1", cx, yd, 1, rows)
                d.rect("Metal1", cx - 0.145, box.bottom - 0.05, cx + 0.145, box.top + 0.05)
            lo, hi = reach(net, own[0].center().x - 0.145, own[-1].center().x + 0.145)
            d.rect("Metal2", lo, box.bottom - 0.05, hi, box.top + 0.05)
            self.stub(net, yd, x_via[side(net)], "Metal2")

        # gates
        lo, hi = reach(gate, fingers[0].left, fingers[-1].right)
        yg = gate_bar(d, fingers, db.DBox(lo, oy, hi, oy + wf), True, lo, hi)
        self.stub(gate, yg, x_via[side(gate)])
        return well[3]

    # NPN
    def reference(self, rows):
        """Rows of npn13G2 with their emitters on VSS, abutted, with channels between them. Each
        C pin climbs on Metal3 to its net's Metal2 line in the channel above and each B pin drops
        to the channel below; the emitters join along each row on Metal2. A dummy has C, B and E
        joined on Metal1."""
        d = self.d
        names = [n for row in rows for n in row if n]
        model, size = self.devices[names[0]]
        cell = self.pcell(model, size)
        bb = cell.dbbox()
        b_pin, c_pin = d.pins(cell, "Metal1.pin")
        e_m2 = [s.dbox for s in cell.each_shape(d.layer("Metal2"))][0]
        width = len(rows[0]) * bb.width()
        pitch = bb.height() + NPN_CHANNEL
        y_base = snap(self.y + NPN_CHANNEL - bb.bottom + 1.0)
        x_l = -VIA_OFF
        lines = {}      # (channel, net) -> y
        jogs = []       # (net, channel, x, y of the pin)

        tie_y = y_base + bb.bottom - NPN_CHANNEL - 0.6
        for r, row in enumerate(rows):
            oy = y_base + r * pitch
            for k, name in enumerate(row):
                ox = k * bb.width() - bb.left
                d.place(cell, ox, oy)
                c_net, b_net, e_net, s_net = self.nets[name]
                if (e_net, s_net) != ("VSS", "VSS"):
                    raise ValueError("%s: the reference holds npn13G2 with E on VSS only" % name)
                if c_net == b_net == "VSS":
                    d.rect("Metal1", ox + b_pin.left, oy + b_pin.bottom, ox + c_pin.right,
                           oy + c_pin.top)
                    continue
                # up on the left half, down on the right, so no two jogs share a track
                jogs.append((c_net, r + 1, ox - 0.5, oy + c_pin.center().y + 0.02))
                jogs.append((b_net, r, ox + 0.5, oy + b_pin.center().y - 0.02))
            d.rect("Metal2", e_m2.left - bb.left, oy + e_m2.bottom, width - bb.right + e_m2.right,
                   oy + e_m2.top)
            d.rect("Metal2", x_l - 0.36, oy + e_m2.bottom, e_m2.left - bb.left + 0.5,
                   oy + e_m2.top)
            self.stub("VSS", oy + e_m2.center().y, x_l, "Metal2")

        # channel lines; channel c lies under row c, two lines at most
        for channel in sorted({c for _, c, _, _ in jogs}):
            order = sorted({net for net, c, _, _ in jogs if c == channel})
            if len(order) > 2:
                raise ValueError("channel %d of the reference holds %s" % (channel, order))
            bottom = y_base + (channel - 1) * pitch + bb.top
            for index, net in enumerate(order):
                lines[(channel, net)] = snap(bottom + 0.9 + 1.2 * index)
        for (channel, net), y in lines.items():
            xs = [x for n, c, x, _ in jogs if n == net and c == channel]
            d.rect("Metal2", x_l - 0.36, y - 0.25, max(xs) + 0.4, y + 0.25)
            self.stub(net, y, x_l, "Metal2")
        for net, channel, x, y_pin in jogs:
            y = lines[(channel, net)]
            d.via("Metal1", x, y_pin, 2, 1, pad=0.05)
            d.via("Metal2", x, y_pin, 2, 1, pad=0.05)
            d.rect("Metal3", x - 0.25, min(y, y_pin) - 0.2, x + 0.25, max(y, y_pin) + 0.2)
            d.via("Metal2", x, y, 2, 1)

        # substrate ties under and over the block
        top_y = y_base + (len(rows) - 1) * pitch + bb.top + NPN_CHANNEL + 0.6
        for y in (tie_y, top_y):
            d.rect("Activ", 0.0, y - 0.3, width, y + 0.3)
            d.rect("pSD", -0.2, y - 0.5, width + 0.2, y + 0.5)
            cont_row(d, 0.1, width - 0.1, y)
            d.rect("Metal1", x_l - 0.36, y - 0.2, width, y + 0.2)
            self.stub("VSS", y, x_l)
        self.right = max(self.right, width)
        self.placed += names
        self.advance(top_y + 0.5)

    # RPPD
    def chain(self, members):
        """A chain of straight rppd turned along x, one a band, each joined to the next at
        alternate ends on Metal1, so that only its two end nodes need lanes. A chain with its
        bulk on VDD sits on an NWell with its own tie."""
        d = self.d
        body = self.nets[members[0]][2]
        y_start = self.y
        if body == "VDD":
            y = self.y + 0.6
            self.ntap(y, 0.0, 6.0)
            self.y = snap(y + 2.0)
        prev = None     # (node, pin box) shared with the next segment
        ends = []
        right = 0.0
        if len(members) == 1 and len({side(n) for n in self.nets[members[0]][:2]}) > 1:
            raise ValueError("%s: a lone rppd between the two sides" % members[0])
        for index, name in enumerate(members):
            if self.nets[name][2] != body:
                raise ValueError("%s: a chain on one bulk only" % name)
            model, size = self.devices[name]
            cell = self.pcell(model, size)
            bb = cell.dbbox()
            trans = db.DTrans(db.DTrans.R90, db.DVector(bb.top, self.y - bb.left))
            d.top.insert(db.DCellInstArray(cell.cell_index(), trans))
            body_box = bb.transformed(trans)
            pins = sorted((p.transformed(trans) for p in d.pins(cell, "Metal1.pin")),
                          key=lambda p: p.center().x)
            first, second = self.nets[name][:2]
            if prev is None:
                near = {first: pins[0], second: pins[1]}
                ends.append((first, pins[0]))
            else:
                node, box = prev
                if node != first:
                    raise ValueError("%s does not follow on from %s" % (name, node))
                shared = min(pins, key=lambda p: abs(p.center().x - box.center().x))
                other = pins[1] if shared is pins[0] else pins[0]
                near = {first: shared, second: other}
                cx = box.center().x
                d.rect("Metal1", cx - 0.2, box.center().y, cx + 0.2, shared.center().y)
            prev = (second, near[second])
            right = max(right, body_box.right)
            self.y = snap(body_box.top + 1.2)
            self.placed.append(name)
        ends.append(prev)
        for index, (net, box) in enumerate(ends):
            c = box.center()
            x_end = -VIA_OFF if side(net) == "L" else right + VIA_OFF
            y = c.y
            other = ends[1 - index][1].center().x
            if len(members) == 1 and min(c.x, x_end) < other < max(c.x, x_end):
                # a lone rppd: this end climbs over the body, so its stub passes the other end
                y = self.y + 0.3
                d.rect("Metal1", c.x - 0.2, c.y, c.x + 0.2, y + 0.2)
                self.y = snap(y + 1.2)
            d.via("Metal1", c.x, y, 1, 2)
            d.rect("Metal2", min(c.x, x_end) - 0.1, y - 0.25, max(c.x, x_end) + 0.1, y + 0.25)
            self.stub(net, y, x_end, "Metal2")
        if body == "VDD":
            d.rect("NWell", -1.0, y_start, right + 1.0, self.y)
            self.vdd_wells.append((right + 1.0, y_start, self.y))
        self.right = max(self.right, right)
        self.advance(self.y - 1.2)

    def ntap(self, y, x1, x2):
        """An n+ tie of an NWell on VDD at y, picked up on the right."""
        d = self.d
        d.rect("Activ", x1, y - 0.3, x2, y + 0.3)
        cont_row(d, x1 + 0.1, x2 - 0.1, y)
        d.rect("Metal1", x1, y - 0.2, x2 + VIA_OFF + 0.36, y + 0.2)
        self.stub("VDD", y, x2 + VIA_OFF)


def groups(order, devices, nets):
    """The column's items in record order: a pair once, the reference block once, each rppd
    chain whole, caps left out."""
    items, done = [], set()
    pair_of = {name: pair for pair in PAIRS for name in pair}
    for name in order:
        model = devices[name][0]
        if name in done or model == "cap_cmim":
            continue
        if name in pair_of:
            items.append(("pair", pair_of[name]))
            done.update(pair_of[name])
        elif model == "npn13G2":
            block = [n for n in order if devices[n][0] == "npn13G2"]
            items.append(("npn", block))
            done.update(block)
        elif model == "rppd":
            chain = [name]
            while True:
                nxt = [n for n in order if n not in done and n not in chain
                       and devices[n][0] == "rppd" and nets[n][0] == nets[chain[-1]][1]
                       and nets[n][0] not in ("VDD", "VSS")
                       and sum(1 for m in nets.values() if nets[chain[-1]][1] in m) == 2]
                if not nxt:
                    break
                chain.append(nxt[0])
            items.append(("chain", chain))
            done.update(chain)
        else:
            items.append(("mos", name))
            done.add(name)
    return items


def reference_rows(block, nets):
    """The 8 around the 1 in a 3 x 3 square, a dummy at each row end but the last, where the
    start-up's sense device stands."""
    centre = [n for n in block if n == CENTRE]
    around = sorted(n for n in block if n.startswith(AROUND))
    dummies = sorted(n for n in block if nets[n][0] == "VSS")
    sense = [n for n in block if n == SENSE]
    if len(centre) != 1 or len(around) != 8 or len(dummies) != 5 or len(sense) != 1 \
            or len(block) != 15:
        raise ValueError("reference block %s is not one, eight, five dummies and %s"
                         % (block, SENSE))
    ends = dummies + sense
    grid = [around[0:3], [around[3], centre[0], around[4]], around[5:8]]
    return [[ends[2 * r]] + grid[r] + [ends[2 * r + 1]] for r in range(3)]


def lanes_of(spans, first_x, step):
    """Metal3 lane x of each net, packed along lanes from first_x outward by step."""
    ends, out = [], {}
    for net in sorted(spans, key=lambda n: (min(spans[n]), n)):
        lo, hi = min(spans[net]), max(spans[net])
        for index, end in enumerate(ends):
            if end + LANE_GAP < lo:
                ends[index] = hi
                break
        else:
            index = len(ends)
            ends.append(hi)
        out[net] = first_x + index * step
    return out, len(ends)


def main():
    devices, nets, order = load(REC)
    d = Drawer("bias_gen")
    col = Column(d, devices, nets)
    for kind, item in groups(order, devices, nets):
        if kind == "pair":
            col.pair(*item)
        elif kind == "npn":
            col.reference(reference_rows(item, nets))
        elif kind == "chain":
            col.chain(item)
        else:
            col.mos(item)
    caps = [n for n in order if devices[n][0] == "cap_cmim"]
    missing = set(devices) - set(col.placed) - set(caps)
    if missing or len(col.placed) != len(set(col.placed)):
        raise ValueError("column places %s; missing %s" % (col.placed, sorted(missing)))
    top = col.y - BAND_GAP
    ring = [-VIA_OFF - 1.5 - RING_W, -RING_CLEAR - RING_W, col.right + RING_CLEAR + RING_W,
            top + RING_CLEAR + RING_W]

    # NWell of the VDD-bulk bands out to the column's edge
    for x, bottom, upper in col.vdd_wells:
        d.rect("NWell", x - 0.1, bottom, col.right, upper)

    # CAPS, one column a side, the caps of one line together
    cap_cell = col.pcell(*devices[caps[0]])
    cb = cap_cell.dbbox()
    spans = {}
    for net, y, _, _, _ in col.stubs:
        spans.setdefault(net, []).append(y)

    def cap_key(name):
        ys = spans.get(nets[name][0], [0.0])
        return (sum(ys) / len(ys), nets[name][0], name)

    cap_y, lines = {}, {}
    for where in ("L", "R"):
        column = sorted((n for n in caps if side(nets[n][0]) == where), key=cap_key)
        for index, name in enumerate(column):
            cap_y[name] = snap(index * (cb.height() + CAP_GAP) - cb.bottom)
            lines.setdefault(nets[name][0], []).append(name)
    straps = []         # (net, y, layer)
    for plate, members in lines.items():
        ys = [cap_y[n] + cb.center().y for n in members]
        branch = snap(ys[len(ys) // 2] + CAP_STRAP_OFF)
        straps.append((plate, branch, "TopMetal1"))
        spans.setdefault(plate, []).append(branch)
        for name in members:
            rail = nets[name][1]
            if side(rail) != side(plate):
                raise ValueError("%s: plate %s and rail %s on two sides" % (name, plate, rail))
            y = snap(cap_y[name] + cb.center().y - CAP_STRAP_OFF)
            straps.append((rail, y, "Metal5"))
            spans.setdefault(rail, []).append(y)

    # LANES: a rail at each edge of each side, the nets between
    spans["VSS"] += [ring[1], ring[3]]
    lo_all = min(min(v) for v in spans.values())
    hi_all = max(max(v) for v in spans.values())
    pitch = LANE_W + LANE_SPACE
    left = {n: spans[n] for n in spans if side(n) == "L" and n != "VSS"}
    right = {n: spans[n] for n in spans if side(n) == "R" and n != "VDD"}
    inner_vss = ring[0] + RING_W / 2
    lane_x, count = lanes_of(left, inner_vss - RAIL_W / 2 - LANE_SPACE - LANE_W / 2, -pitch)
    outer_vss = inner_vss - RAIL_W - 2 * LANE_SPACE - count * pitch
    inner_vdd = ring[2] + WELL_CLEAR + RAIL_W / 2
    right_x, count = lanes_of(right, inner_vdd + RAIL_W / 2 + LANE_SPACE + LANE_W / 2, pitch)
    lane_x.update(right_x)
    outer_vdd = inner_vdd + RAIL_W + 2 * LANE_SPACE + count * pitch
    lane_x["VSS"], lane_x["VDD"] = inner_vss, inner_vdd
    for net, ys in sorted(spans.items()):
        if net in ("VSS", "VDD"):
            continue
        x = lane_x[net]
        d.rect("Metal3", x - LANE_W / 2, min(ys) - 0.6, x + LANE_W / 2, max(ys) + 0.6, net=net)
    y_lo, y_hi = lo_all - 3.0, hi_all + 3.0
    for net, xs in (("VSS", (inner_vss, outer_vss)), ("VDD", (inner_vdd, outer_vdd))):
        for x in xs:
            d.rect("Metal3", x - RAIL_W / 2, y_lo, x + RAIL_W / 2, y_hi, net=net)
        # the two rails of a side meet on Metal4 at both ends
        for y in (y_lo + 1.0, y_hi - 1.0):
            d.rect("Metal4", min(xs) - 1.0, y - 0.8, max(xs) + 1.0, y + 0.8, net=net)
            for x in xs:
                d.via("Metal3", x, y, 3, 3, net)

    # NWell under the VDD lanes, tied to VDD beneath both rails
    x_well = ring[2] + WELL_CLEAR - 0.5
    d.rect("NWell", x_well, y_lo, outer_vdd + RAIL_W / 2 + CAP_CLEAR - SHEET_OVER + 0.5, y_hi)
    # short ties where no stub passes: a continuous one costs Magic's resistance extraction
    # one node a contact
    stub_ys = sorted(y for _, y, _, _, _ in col.stubs)
    for x in (inner_vdd, outer_vdd):
        y = y_lo + 3.0
        while y < y_hi - 3.0:
            if all(abs(y - s) > 1.4 for s in stub_ys):
                d.rect("Activ", x - 0.3, y - 0.6, x + 0.3, y + 0.6)
                cont_col(d, y - 0.5, y + 0.5, x)
                d.rect("Metal1", x - 0.3, y - 0.6, x + 0.3, y + 0.6)
                d.stack("Metal1", "Metal3", x, y, 1, 2, "VDD")
                y += 20.0
            else:
                y += 0.5

    # STUBS
    for net, y, x, layer, width in col.stubs:
        if layer == "Metal1":
            d.via("Metal1", x, y, 2, 1, net)
        to = lane_x[net]
        d.rect("Metal2", min(x, to - 0.36), y - width / 2, max(x, to + 0.36), y + width / 2,
               net=net)
        d.via("Metal2", to, y, 2, 1 if width <= STUB_W else 2, net)

    # GUARD RING, tied to the inner VSS rail where no stub passes
    guard_ring(d, *ring, RING_W)
    y = ring[1] + 2.0
    while y < ring[3] - 2.0:
        if all(abs(y - s) > 1.4 for s in stub_ys):
            d.stack("Metal1", "Metal3", inner_vss, y, 2, 2, "VSS")
            y += 20.0
        else:
            y += 0.5

    # CAPS
    x_cap = {"R": snap(outer_vdd + RAIL_W / 2 + CAP_CLEAR - cb.left),
             "L": snap(outer_vss - RAIL_W / 2 - CAP_CLEAR - cb.right)}
    for name in caps:
        d.place(cap_cell, x_cap[side(nets[name][0])], cap_y[name])
    for net, y, layer in straps:
        x, where = lane_x[net], side(net)
        if layer == "TopMetal1":
            d.stack("Metal3", "TopMetal1", x, y, 2, 2, net)
            edge = x_cap[where] + (5.0 if where == "R" else cb.right - 5.0)
            d.rect("TopMetal1", x + (-0.82 if where == "R" else 0.82), y - CAP_STRAP_W / 2,
                   edge, y + CAP_STRAP_W / 2, net=net)
        else:
            x = outer_vss if where == "L" else outer_vdd
            d.stack("Metal3", "Metal5", x, y, 2, 2, net)
            edge = x_cap[where] + (cb.left + 1.0 if where == "R" else cb.right - 1.0)
            d.rect("Metal5", x, y - CAP_STRAP_W / 2, edge, y + CAP_STRAP_W / 2, net=net)
    # one Metal5 sheet on the rail under each cap column, so the top plates' fringe ends on
    # the rail and not on the substrate
    for where, rail in (("L", "VSS"), ("R", "VDD")):
        ys = [cap_y[n] for n in caps if side(nets[n][0]) == where]
        if ys:
            d.rect("Metal5", x_cap[where] + cb.left - SHEET_OVER, min(ys) + cb.bottom - SHEET_OVER,
                   x_cap[where] + cb.right + SHEET_OVER, max(ys) + cb.top + SHEET_OVER)
    # one TopMetal1 spine down the caps of each line, so one cut of its branch opens them all
    for plate, members in lines.items():
        where = side(plate)
        x0 = x_cap[where] + (1.0 if where == "R" else cb.right - 1.0 - SPINE_W)
        ys = [cap_y[n] for n in members]
        d.rect("TopMetal1", x0, min(ys) + 1.0, x0 + SPINE_W, max(ys) + cb.top - 1.6)

    # PORTS
    for net in PORTS:
        x = {"VSS": outer_vss, "VDD": outer_vdd}.get(net, lane_x[net])
        ys = spans.get(net, [y_lo, y_hi])
        d.label("Metal3", net, x, (min(ys) + max(ys)) / 2)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    width = x_cap["R"] + cb.right - (x_cap["L"] + cb.left)
    heights = [cap_y[n] + cb.top for n in caps] + [y_hi, ring[3]]
    height = max(heights) - min(min(cap_y.values()) + cb.bottom, y_lo)
    d.write(OUT, os.path.splitext(OUT)[0] + ".routes.json",
            extra={"ring_um": ring, "width_um": width, "height_um": height})


main()
