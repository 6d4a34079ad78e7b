"""Layout generator of gilbert_core (KLayout Python on klayout.db, SG13_dev PCells).

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout PYTHONPATH=. \
        klayout -zz -r layout/gilbert_core.py -rd out=build/gds/gilbert_core.gds

Device sizes come from sizing/gilbert_core.yaml. Floor plan, bottom to top:

    TAIL track | RE row (RDE1 RE1 RE2 RDE2) | channel 0 | input row (QD5 Q1A Q2A Q2B Q1B QD6)
    | channel 1 | quad row A (QD1 Q3A Q5A Q6A Q4A QD2) | channel 2
    | quad row B (QD3 Q4B Q6B Q5B Q3B QD4) | channel 3 | RL row (RDL1 RL1 RL2 RDL2) | VDD track

Each of Q3..Q6 is two Nx=1 units at diagonally opposite places of the 2 x 4 quad array, so the
four devices share one centroid; the input pair is ABBA in one row. Every npn13G2 has C up, B
down and E to the side on Metal2. Device pins reach horizontal Metal3 tracks in the channels
by vertical Metal2 stubs; a channel's lower tracks serve the row below and its upper tracks the
row above, so stubs from the two sides never meet. Metal4 columns at the sides join a net's
tracks. A closed p+ ring (Activ, pSD, Cont, Metal1) on VSS encloses every device; the two
cap_cmim sit to its right. Ports and the inner nets QEP, QEN, IEP, IEN are labelled on their
metal in the top cell.

The P/N routes are mirrored (design review R17). In each channel the two tracks of a pair lie
side by side between VSS shield tracks, span the same x, and take turns at being the nearer
one from channel to channel; a stub to the nearer track runs on over its partner's. The Metal4
columns of a pair sit between VSS columns. The caps' bottom plates join a Metal5 bar that holds
the VSS pin, and the ring reaches the pin on a strap of its own (R18).
"""
import os
import sys


ROOT = os.path.abspath(globals().get("root", None) or os.getcwd())
sys.path.insert(0, ROOT)

from lean_bias import sizing  # noqa: E402
from lean_bias.layout.draw import CUT_OHM, SHEET_OHM, Drawer, snap  # noqa: E402
from lean_bias.layout.place import guard_ring  # noqa: E402

OUT = globals().get("out", None) or os.path.join(ROOT, "build/gds/gilbert_core.gds")
REC = globals().get("record", None) or os.path.join(ROOT, "sizing/gilbert_core.yaml")

# Connections of each npn13G2 unit: C, B, E (the schematic's, xschem/gilbert_core.sch).
NETS = {
    "Q3A": ("OUTP", "LOP", "QEP"), "Q3B": ("OUTP", "LOP", "QEP"),
    "Q4A": ("OUTN", "LON", "QEP"), "Q4B": ("OUTN", "LON", "QEP"),
    "Q5A": ("OUTP", "LON", "QEN"), "Q5B": ("OUTP", "LON", "QEN"),
    "Q6A": ("OUTN", "LOP", "QEN"), "Q6B": ("OUTN", "LOP", "QEN"),
    "Q1A": ("QEP", "RFP", "IEP"), "Q1B": ("QEP", "RFP", "IEP"),
    "Q2A": ("QEN", "RFN", "IEN"), "Q2B": ("QEN", "RFN", "IEN"),
}
ROW_IN = ["QD5", "Q1A", "Q2A", "Q2B", "Q1B", "QD6"]
ROW_QA = ["QD1", "Q3A", "Q5A", "Q6A", "Q4A", "QD2"]
ROW_QB = ["QD3", "Q4B", "Q6B", "Q5B", "Q3B", "QD4"]
ROW_RE = [("RDE1", None, None), ("RE1", "IEP", "TAIL"), ("RE2", "IEN", "TAIL"), ("RDE2", None, None)]
ROW_RL = [("RDL1", None, None), ("RL1", "VDD", "OUTP"), ("RL2", "VDD", "OUTN"), ("RDL2", None, None)]

TRACK_W = {"TAIL": 1.5, "VDD": 1.5}   # wider tracks; others SIG_W
SIG_W = 0.8
SHIELD_W = 0.5
PARTNER = {"OUTP": "OUTN", "LOP": "LON", "QEP": "QEN", "IEP": "IEN", "RFP": "RFN"}
PARTNER.update({n: p for p, n in list(PARTNER.items())})
TRACK_SPACE = 0.5
NCUT = 4            # cuts in a row at each stub end and column joint
STUB_HW = 0.77      # half width of a Metal2 stub or Metal4 column: 4 cuts of 0.19 at 0.41 pitch, 0.06 around
COL_PITCH = 2.0     # between Metal4 columns
GAP = 0.6           # from a device's outline to the nearest track
RES_GAP = 0.6       # between rppd outlines in a row
RING_W = 1.0        # guard-ring Activ and Metal1 width
RING_CLEAR = 1.5    # from the content to the ring


def um(v):
    return "%gu" % round(float(v) * 1e6, 4)


def load_sizes(path):
    rec = sizing.load(path)
    out = {}
    for name, (model, params) in rec.instances().items():
        if model == "npn13G2":
            out[name] = ("npn13G2", {"Nx": int(params["Nx"])})
        elif model == "rppd":
            out[name] = ("rppd", {"w": um(params["w"]), "l": um(params["l"]), "b": int(params["b"])})
        elif model == "cap_cmim":
            out[name] = ("cmim", {"w": um(params["w"]), "l": um(params["l"])})
        else:
            raise ValueError("%s: no layout for model %s" % (name, model))
    return out


class Channel:
    """Horizontal Metal3 tracks: `lo` served from the row below, `hi` from the row above.
    A VSS entry is a shield track, tied to the ring at its left end."""

    def __init__(self, name, lo, hi, y0):
        self.name = name
        self.tracks = {}
        self.shields = []
        y = y0
        for side, nets in (("lo", lo), ("hi", hi)):
            for net in nets:
                if net == "VSS":
                    key, w = ("shield", len(self.shields)), SHIELD_W
                    self.shields.append(key)
                else:
                    key, w = (side, net), TRACK_W.get(net, SIG_W)
                self.tracks[key] = (y + w / 2, w)
                y += w + TRACK_SPACE
        self.top = y - TRACK_SPACE
        self.y0 = y0
        self.xmin = {}
        self.xmax = {}
        self.nodes = {}     # (side, net) -> x of each stub or column on the track
        self.stub_x = {}    # (side, net) -> x of each stub on the track

    def y(self, side, net):
        return self.tracks[(side, net)][0]

    def reach(self, side, net, x):
        key = (side, net)
        self.xmin[key] = min(self.xmin.get(key, x), x)
        self.xmax[key] = max(self.xmax.get(key, x), x)

    def node(self, side, net, x):
        x = round(x, 3)
        self.nodes.setdefault((side, net), set()).add(x)
        return ("K", self.name, side, net, x)

    def draw(self, d, x_ring, x_right):
        """Each used track as one Metal3 box; its stubs and columns joined in the route graph.
        The two tracks of a P/N pair on one side span the same x. Each shield runs from the
        ring at x_ring to x_right, past the last Metal4 column."""
        for key in list(self.xmin):
            other = (key[0], PARTNER.get(key[1]))
            if other in self.xmin:
                low = min(self.xmin[key], self.xmin[other])
                high = max(self.xmax[key], self.xmax[other])
                self.xmin[key] = self.xmin[other] = low
                self.xmax[key] = self.xmax[other] = high
        for key in self.shields:
            yc, w = self.tracks[key]
            d.rect("Metal3", x_ring, yc - w / 2, x_right, yc + w / 2)
            d.stack("Metal1", "Metal3", x_ring, yc, 2, 1)
        for key, (yc, w) in self.tracks.items():
            if key not in self.xmin:
                continue
            x1, x2 = self.xmin[key] - 0.4, self.xmax[key] + 0.4
            d.rect("Metal3", x1, yc - w / 2, x2, yc + w / 2, net=key[1])
            xs = sorted(self.nodes.get(key, ()))
            for xa, xb in zip(xs, xs[1:]):
                d.edge(("K", self.name) + key + (xa,), ("K", self.name) + key + (xb,),
                       SHEET_OHM["Metal3"] * (xb - xa) / w)


def stub(d, net, x, y_pin, ch, side, term, pin_layer="Metal1", extra_ohm=0.0):
    """A Metal2 stub from a Metal1 pin strip (or a Metal2 shape) at y_pin to a channel track,
    entered in the route graph from the terminal `term` to the track."""
    yt = ch.y(side, net)
    up = yt > y_pin
    ohm = extra_ohm
    if pin_layer == "Metal1":
        box = d.cut_array("Via1", x, y_pin, NCUT, 1, net)
        y_start = box.bottom - 0.005 if up else box.top + 0.005
        ohm += CUT_OHM["Via1"] / NCUT
    else:
        y_start = y_pin
    rows = 2 if ch.tracks[(side, net)][1] >= 0.8 else 1
    box2 = d.cut_array("Via2", x, yt, NCUT, rows, net)
    y_end = box2.top + 0.06 if up else box2.bottom - 0.06
    d.rect("Metal2", x - STUB_HW, y_start, x + STUB_HW, y_end, net=net)
    # A stub to the nearer track of a pair runs on over its partner's track, so that P and N
    # stubs have the same length and both cross the pair.
    partner = (side, PARTNER.get(net))
    if partner in ch.tracks:
        yp, wp = ch.tracks[partner]
        if abs(yp - y_pin) > abs(yt - y_pin):
            y_far = yp + wp / 2 + 0.06 if up else yp - wp / 2 - 0.06
            d.rect("Metal2", x - STUB_HW, y_end, x + STUB_HW, y_far)
    ohm += SHEET_OHM["Metal2"] * abs(yt - y_pin) / (2 * STUB_HW) + CUT_OHM["Via2"] / (NCUT * rows)
    d.edge(d.terminal(net, term), ch.node(side, net, x), ohm)
    ch.stub_x.setdefault((side, net), []).append(x)
    ch.reach(side, net, x - STUB_HW)
    ch.reach(side, net, x + STUB_HW)


def main():
    sizes = load_sizes(REC)
    d = Drawer("gilbert_core")

    def cell_of(name):
        return d.pcell(*sizes[name])

    # Row widths, from the PCell outlines.
    def npn_row_width(row):
        return sum(cell_of(n).dbbox().width() for n in row)

    def res_row_width(row):
        return sum(cell_of(n).dbbox().width() for n, _, _ in row) + RES_GAP * (len(row) - 1)

    width = max(npn_row_width(r) for r in (ROW_IN, ROW_QA, ROW_QB))
    width = max(width, res_row_width(ROW_RE), res_row_width(ROW_RL))
    xc = width / 2

    # Channels and rows, bottom to top.
    ch_tail = Channel("tail", [], ["TAIL"], 0.0)
    y = ch_tail.top + GAP
    re_cell = cell_of("RE1")
    y_re = y - re_cell.dbbox().bottom
    y = y_re + re_cell.dbbox().top + GAP
    # Each P/N pair sits between shields, and the order of a pair alternates between the
    # groups that serve it, so that P and N see the same neighbours and stub lengths.
    ch0 = Channel("ch0", ["VSS", "IEP", "IEN"], ["VSS", "IEP", "IEN", "VSS", "RFP", "RFN", "VSS"], y)
    y = ch0.top + GAP
    in_box = cell_of("Q1A").dbbox()
    y_in = y - in_box.bottom
    y = y_in + in_box.top + GAP
    ch1 = Channel("ch1", ["VSS", "QEP", "QEN"], ["VSS", "QEP", "QEN", "VSS", "LOP", "LON", "VSS"],
                  y)
    y = ch1.top + GAP
    qa_box = cell_of("Q3A").dbbox()
    y_qa = y - qa_box.bottom
    y = y_qa + qa_box.top + GAP
    ch2 = Channel("ch2", ["VSS", "OUTP", "OUTN"],
                  ["VSS", "QEN", "QEP", "VSS", "LON", "LOP", "VSS"], y)
    y = ch2.top + GAP
    y_qb = y - qa_box.bottom
    y = y_qb + qa_box.top + GAP
    ch3 = Channel("ch3", ["VSS", "OUTN", "OUTP"], ["VSS", "OUTP", "OUTN", "VSS"], y)
    y = ch3.top + GAP
    rl_cell = cell_of("RL1")
    y_rl = y - rl_cell.dbbox().bottom
    y = y_rl + rl_cell.dbbox().top + GAP
    ch4 = Channel("ch4", ["VDD"], [], y)
    y_top = ch4.top
    channels = [ch_tail, ch0, ch1, ch2, ch3, ch4]

    # npn13G2 rows: C stub up to the channel above (lo side), B stub and E line down to the
    # channel below (hi side). Dummies: C, B and E joined on Metal1 and tied to the ring.
    dummy_ties = []
    placed = {}

    def npn_row(row, y0, ch_above, ch_below):
        x = xc - npn_row_width(row) / 2
        for name in row:
            cell = cell_of(name)
            bb = cell.dbbox()
            ox = x - bb.left
            d.place(cell, ox, y0)
            placed[name] = (ox, y0, cell)
            m1 = d.pins(cell, "Metal1.pin")          # B (lower), C (upper)
            bpin, cpin = m1[0], m1[1]
            e_m2 = [s.dbox for s in cell.each_shape(d.layer("Metal2"))][0]
            if name not in NETS:
                dummy_ties.append((ox + bpin.left, y0 + bpin.bottom, ox + cpin.right, y0 + cpin.top))
                x += bb.width()
                continue
            c_net, b_net, e_net = NETS[name]
            stub(d, c_net, ox + cpin.center().x, y0 + cpin.center().y, ch_above, "lo", name + ".C")
            stub(d, b_net, ox + bpin.center().x, y0 + bpin.center().y, ch_below, "hi", name + ".B")
            # E: Metal2 from the emitter shape to a line beside the device, then down.
            xe = ox + e_m2.right + 0.25 + STUB_HW
            ye = y0 + e_m2.center().y
            d.rect("Metal2", ox + e_m2.right - 0.1, ye - STUB_HW, xe + STUB_HW, ye + STUB_HW, net=e_net)
            ext_ohm = SHEET_OHM["Metal2"] * (xe - (ox + e_m2.center().x)) / (2 * STUB_HW)
            stub(d, e_net, xe, ye + STUB_HW, ch_below, "hi", name + ".E", pin_layer="Metal2",
                 extra_ohm=ext_ohm)
            x += bb.width()

    npn_row(ROW_IN, y_in, ch1, ch0)
    npn_row(ROW_QA, y_qa, ch2, ch1)
    npn_row(ROW_QB, y_qb, ch3, ch2)

    # rppd rows: terminal strips at the bottom (M1 pin 0) and top (M1 pin 1).
    res_ties = []

    def res_row(row, y0, ch_above, ch_below):
        x = xc - res_row_width(row) / 2
        for name, top_net, bot_net in row:
            cell = cell_of(name)
            bb = cell.dbbox()
            ox = x - bb.left
            d.place(cell, ox, y0)
            placed[name] = (ox, y0, cell)
            pins = d.pins(cell, "Metal1.pin")
            bot, top = pins[0], pins[1]
            if top_net is None:
                res_ties.append((ox, y0, bot, top, name))
            else:
                stub(d, top_net, ox + top.center().x, y0 + top.center().y, ch_above, "lo",
                     name + ".top")
                stub(d, bot_net, ox + bot.center().x, y0 + bot.center().y, ch_below, "hi",
                     name + ".bottom")
            x += bb.width() + RES_GAP

    res_row(ROW_RE, y_re, ch0, ch_tail)
    res_row(ROW_RL, y_rl, ch4, ch3)

    # Metal4 columns joining each net's tracks; pins on the left edge.
    # Columns of a pair sit between VSS columns (SHIELD_*), which tie to the shield tracks.
    left_cols = ["SHIELD_L1", "LON", "LOP", "SHIELD_L2"]
    right_cols = ["IEP", "IEN", "SHIELD_R1", "QEP", "QEN", "SHIELD_R2", "OUTP", "OUTN",
                  "SHIELD_R3"]
    colx = {}
    for i, net in enumerate(reversed(left_cols)):
        colx[net] = -1.5 - i * COL_PITCH
    for i, net in enumerate(right_cols):
        colx[net] = width + 1.5 + i * COL_PITCH
    content_l = -1.5 - (len(left_cols) - 1) * COL_PITCH - STUB_HW - 0.5
    content_r = width + 1.5 + (len(right_cols) - 1) * COL_PITCH + STUB_HW + 0.5
    x_left_pin = content_l - RING_CLEAR - RING_W - 1.0  # outside the ring

    # Metal4 links: a vertical Metal4 strip with Via3 rows on the tracks of one net that it
    # spans. The side columns join every track of a net; jumpers and risers inside the array,
    # at the stubs' x, shorten the paths. A link is left out where it would come within 0.3 um
    # of Metal4 of another net.
    m4 = []

    def link_box(net, keys, x):
        ys = sorted(ch.y(side, net) for ch, side in keys)
        return (x - STUB_HW, ys[0] - 0.4, x + STUB_HW, ys[-1] + 0.4)

    def free(box, others=()):
        for (a, b, c, e) in [m[:4] for m in m4] + list(others):
            if box[0] < c + 0.3 and a < box[2] + 0.3 and box[1] < e + 0.3 and b < box[3] + 0.3:
                return False
        return True

    def link(net, keys, x):
        box = link_box(net, keys, x)
        if not free(box):
            return False
        m4.append(box + (net,))
        d.rect("Metal4", *box, net=net)
        nodes = []
        for ch, side in keys:
            yc = ch.y(side, net)
            ch.reach(side, net, x - STUB_HW)
            ch.reach(side, net, x + STUB_HW)
            rows = 2 if ch.tracks[(side, net)][1] >= 0.8 else 1
            d.cut_array("Via3", x, yc, NCUT, rows, net)
            nodes.append((yc, ch.node(side, net, x), rows))
        nodes.sort()
        for (ya, na, ra), (yb, nb, rb) in zip(nodes, nodes[1:]):
            d.edge(na, nb, CUT_OHM["Via3"] / (NCUT * ra) + CUT_OHM["Via3"] / (NCUT * rb)
                   + SHEET_OHM["Metal4"] * (yb - ya) / (2 * STUB_HW))
        return True

    def used(net):
        return [(ch, side) for ch in channels for (side, n) in ch.tracks
                if n == net and (side, n) in ch.xmin]

    col_span = {}
    for net, x in colx.items():
        if net.startswith("SHIELD"):
            continue
        keys = used(net)
        link(net, keys, x)
        ys = [ch.y(side, net) for ch, side in keys]
        col_span[net] = (x, min(ys), max(ys))
    shield_spans = {"SHIELD_L1": ("LON", "LOP"), "SHIELD_L2": ("LON", "LOP"),
                    "SHIELD_R1": ("QEP", "QEN"), "SHIELD_R2": ("QEP", "QEN", "OUTP", "OUTN"),
                    "SHIELD_R3": ("OUTP", "OUTN")}
    shield_cols = []
    for name, nets in shield_spans.items():
        x = colx[name]
        ylo = min(col_span[n][1] for n in nets) - 0.4
        yhi = max(col_span[n][2] for n in nets) + 0.4
        box = (x - STUB_HW, ylo, x + STUB_HW, yhi)
        m4.append(box + ("VSS",))
        d.rect("Metal4", *box)
        shield_cols.append((x, ylo, yhi))
    for ch in channels:
        for key in ch.shields:
            yc = ch.tracks[key][0]
            for x, ylo, yhi in shield_cols:
                if ylo < yc < yhi:
                    d.cut_array("Via3", x, yc, NCUT, 1)
    x_shield_right = max(colx.values()) + STUB_HW + 0.2
    colx = col_span

    # Jumpers and risers at the stubs' x, in order of how much their resistance matters:
    # the loads' path, the degeneration's, the LO's, then the quad emitters'. A differential
    # pair gets its links in mirror pairs about the array's centre line, or none, so that the
    # P and N sides keep equal paths.
    # The quad emitters' stubs do not mirror about the centre line, so QEP and QEN take their
    # links at their own stubs, the k-th of one with the k-th of the other, or neither.
    pairs = [("OUTP", "OUTN", [(ch2, "lo"), (ch3, "lo"), (ch3, "hi")], True),
             ("IEP", "IEN", [(ch0, "lo"), (ch0, "hi")], True),
             ("LOP", "LON", [(ch1, "hi"), (ch2, "hi")], True),
             ("QEP", "QEN", [(ch1, "lo"), (ch1, "hi"), (ch2, "hi")], False)]
    links = {}
    for pnet, nnet, keys, mirrored in pairs:
        links[pnet] = links[nnet] = 0

        def stubs(n):
            return sorted({x for ch, side in keys for x in ch.stub_x.get((side, n), [])})
        if mirrored:
            places = [(x, 2 * xc - x) for x in stubs(pnet) + stubs(nnet)]
            places = sorted({p for p in places if abs(p[0] - p[1]) >= 2 * STUB_HW + 0.3})
        else:
            places = list(zip(stubs(pnet), stubs(nnet)))
        for xp, xn in places:
            bp, bn = link_box(pnet, keys, xp), link_box(nnet, keys, xn)
            if free(bp) and free(bn, [bp]):
                links[pnet] += link(pnet, keys, xp)
                links[nnet] += link(nnet, keys, xn)

    # Left pins: tracks run to the left edge.
    pin_tracks = [(ch1, "hi", "LOP"), (ch1, "hi", "LON"), (ch0, "hi", "RFP"), (ch0, "hi", "RFN"),
                  (ch_tail, "hi", "TAIL"), (ch4, "lo", "VDD")]
    for ch, side, net in pin_tracks:
        ch.reach(side, net, x_left_pin)

    rx1, ry1 = content_l - RING_CLEAR - RING_W, -RING_CLEAR - RING_W
    for ch in channels:
        ch.draw(d, rx1 + RING_W / 2, x_shield_right)

    # Ring around the content.
    rx2, ry2 = content_r + RING_CLEAR + RING_W, y_top + RING_CLEAR + RING_W
    ring = (rx1, ry1, rx2, ry2)

    guard_ring(d, *ring, RING_W)

    # Dummy ties to the ring on Metal1.
    for (x1, y1, x2, y2) in dummy_ties:
        if (x1 + x2) / 2 < xc:
            d.rect("Metal1", rx1 + 0.5, y1, x2, y2)
        else:
            d.rect("Metal1", x1, y1, rx2 - 0.5, y2)
    for (ox, y0, bot, top, name) in res_ties:
        for pin in (bot, top):
            if ox < xc:
                d.rect("Metal1", rx1 + 0.5, y0 + pin.bottom, ox + pin.right, y0 + pin.top)
            else:
                d.rect("Metal1", ox + pin.left, y0 + pin.bottom, rx2 - 0.5, y0 + pin.top)

    # Load caps right of the ring: C1 (OUTP) above, C2 (OUTN) below, mirrored about the middle
    # of the OUT columns, so that each column meets its cap without running on past its tracks.
    cap = cell_of("C1")
    cb = cap.dbbox()
    cap_x = rx2 + 3.0 - cb.left
    cap_gap = 4.0
    y_mid = (colx["OUTP"][1] + colx["OUTP"][2]) / 2
    y_c2 = snap(y_mid - cap_gap / 2 - cb.height() - cb.bottom)
    y_c1 = snap(y_c2 + cb.height() + cap_gap)
    for name, ycap in (("C1", y_c1), ("C2", y_c2)):
        d.place(cap, cap_x, ycap)
        placed[name] = (cap_x, ycap, cap)

    # OUTP and OUTN: from the column up to Metal5, a Metal5 strap right across the outer
    # columns and the ring, a stack to TopMetal1 and a TopMetal1 strap into the top plate.
    tm_in = 0.3 + 0.82          # into the top plate past its edge
    for net, name, frac in (("OUTP", "C1", 0.25), ("OUTN", "C2", 0.75)):
        cx_, cy_, c = placed[name]
        x, ylo, yhi = colx[net]
        yconn = snap(cy_ + cb.bottom + frac * cb.height())
        ya, yb = min(ylo, yconn), max(yhi, yconn)
        d.rect("Metal4", x - STUB_HW, ya - 0.25, x + STUB_HW, yb + 0.25, net=net)
        d.stack("Metal4", "Metal5", x, yconn, 2, 2, net)
        xs = cx_ + cb.left - 2.0            # stack left of the bottom plate
        d.rect("Metal5", x - 0.5, yconn - 0.5, xs + 0.5, yconn + 0.5, net=net)
        d.stack("Metal5", "TopMetal1", xs, yconn, 2, 2, net)
        d.rect("TopMetal1", xs - 0.82, yconn - 0.82, cx_ + tm_in + 2.0, yconn + 0.82, net=net)

    # Cap return (design review R18): both bottom plates join a Metal5 bar right of the caps,
    # which carries the VSS pin. The ring reaches the pin on a Metal5 strap of its own, between
    # the caps, so the caps' current does not flow in the ring.
    cap_r = cap_x + cb.right
    bar = (cap_r + 1.0, y_c2 + cb.bottom, cap_r + 4.0, y_c1 + cb.top)
    d.rect("Metal5", *bar)
    for name in ("C1", "C2"):
        cx_, cy_, c = placed[name]
        d.rect("Metal5", cap_r - 1.0, cy_ + cb.bottom + 1.0, bar[0] + 0.5, cy_ + cb.top - 1.0)
    y_pin = snap(y_mid)
    xv = rx2 - RING_W / 2
    d.stack("Metal1", "Metal5", xv, y_pin, 2, 2)
    d.rect("Metal5", xv - 0.5, y_pin - 1.0, bar[0] + 0.5, y_pin + 1.0)

    # Labels: ports on their metal, inner nets on their tracks.
    for ch, side, net in pin_tracks:
        d.label("Metal3", net, x_left_pin + 0.2, ch.y(side, net))
    for net in ("OUTP", "OUTN"):
        x, ylo, yhi = colx[net]
        d.label("Metal4", net, x, (ylo + yhi) / 2)
    d.label("Metal5", "VSS", (bar[0] + bar[2]) / 2, y_pin)
    for ch, net in ((ch1, "QEP"), (ch1, "QEN"), (ch0, "IEP"), (ch0, "IEN")):
        key = ("lo", net)
        d.label("Metal3", net, (ch.xmin[key] + ch.xmax[key]) / 2, ch.y("lo", net))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    report = os.path.splitext(OUT)[0] + ".routes.json"
    d.write(OUT, report, extra={"ring_um": list(ring), "width_um": width, "height_um": y_top,
                                "links": links})


main()
