import os
import sys

import yaml


ROOT = os.path.abspath(globals().get("root", None) or os.getcwd())
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from lean_bias import sizing  # noqa: E402
from lean_bias.layout.draw import Drawer, snap  # noqa: E402
from lean_bias.layout.place import (cont_row, gate_bar, guard_ring, mos, strip_vias,  # noqa: E402
                                    tap_strip, via_stack)

OUT = globals().get("out", None) or os.path.join(ROOT, "build/gds/dac.gds")
REC = globals().get("record", None) or os.path.join(ROOT, "sizing/dac.yaml")

PORTS = ["VDD", "VSS", "DACG", "OUTP", "OUTN", "D4", "D3", "D2", "D1", "D0"]
PCELL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd"}

# Slots of the unit array, left to right: the digit is the bit of the unit's group, D a dummy.
# Row 1 is row 0 turned about the array's centre, but for the LSB, which faces a dummy.
ROWS = ["D32301323D", "D3231D323D"]
BITS = [3, 2, 1, 0]
# Metal4 lanes of the digital lines, left to right. A switch pair's left device reaches its
# lane on Metal2 over the right one's gate bar, so its lane must lie left of the other's.
DIGITAL = ["D0B", "D0", "D1B", "D1", "D2B", "D2", "D3B", "D3", "D4", "D4B"]

UNIT_GAP = 1.4      # between the Activ of neighbouring units
WELL_SPACE = 1.8    # NW.b1, between NWells on different nets
TIE_W = 0.6
TRACK_W = 1.0
TRACK_PITCH = 1.8
LANE_W = 1.0
LANE_PITCH = 2.0
RAIL_W = 2.0
DIGI_W = 0.5
DIGI_PITCH = 1.2
SWITCH_GAP = 2.0    # between the Activ of the two switches of a pair
BAND_GAP = 1.5      # between the wells of two switch bands
RING_W = 1.0
RING_CLEAR = 2.5
RES_GAP = 1.0       # between the heads of two rppd in a band
RES_PITCH = 2.1     # between bands of rppd


def um(v):
    return "%gu" % round(float(v), 4)


def load(path):
    rec = sizing.load(path)
    with open(path) as fh:
        nets = yaml.safe_load(fh)["nets"]
    devices = {}
    for group in rec.groups.values():
        for name in group.instances:
            devices[name] = (group.model, dict(group.size))
    missing = sorted(set(devices) - set(nets))
    if missing:
        raise ValueError("%s: no nets for %s" % (path, ", ".join(missing)))
    return devices, nets


def assign(devices, nets):
    """The instance in each slot: the units of a group in record order, dummies likewise."""
    units = {b: sorted((n for n in devices if n.startswith("MU%d_" % b)),
                       key=lambda n: int(n.split("_")[1])) for b in BITS}
    dummies = sorted((n for n in devices if n.startswith("MUD")), key=lambda n: int(n[3:]))
    slots = []
    for r, row in enumerate(ROWS):
        for k, mark in enumerate(row):
            pool = dummies if mark == "D" else units[int(mark)]
            if not pool:
                raise ValueError("slot %d of row %d: no %s left" % (k, r, mark))
            slots.append((r, k, pool.pop(0)))
    left = [n for b in BITS for n in units[b]] + dummies
    if left:
        raise ValueError("slots leave %s unplaced" % left)
    for _, _, name in slots:
        if name.startswith("MUD"):
            if set(nets[name]) != {"VDD"}:
                raise ValueError("%s: a dummy has every terminal on VDD" % name)
            continue
        drain, gate, source, bulk = nets[name]
        cascode = "MC" + name[2:]
        if (gate, source, bulk) != ("DACG", "VDD", "VDD") or nets[cascode][1:] != \
                ["VC", drain, drain]:
            raise ValueError("%s, %s: not a unit under its cascode" % (name, cascode))
    return slots


class Dac:
    def __init__(self, devices, nets):
        self.d = Drawer("dac")
        self.devices = devices
        self.nets = nets
        self.placed = []
        self.report = {}
        self.pins = {}      # port -> (metal, x, y)

    def rect(self, *args, **kw):
        return self.d.rect(*args, **kw)

    def cell(self, name):
        model, size = self.devices[name]
        if model == "rppd":
            params = {"w": um(size["w_um"]), "l": um(size["l_um"]), "b": int(size["b"])}
        else:
            params = {"w": um(size["w_um"]), "l": um(size["l_um"]), "ng": int(size["ng"])}
        return self.d.pcell(PCELL[model], params)

    def size_of(self, name):
        activ = [s.dbox for s in self.cell(name).each_shape(self.d.layer("Activ"))]
        return max(b.width() for b in activ), max(b.height() for b in activ)

    def check_nets(self, name, want):
        if list(self.nets[name]) != list(want):
            raise ValueError("%s: drawn on %s, the record has %s" % (name, want, self.nets[name]))

    # UNIT ARRAY
    def array(self, slots):
        d = self.d
        uw, uh = self.size_of("MU3_1")
        cw, ch = self.size_of("MC3_1")
        pitch = snap(uw + UNIT_GAP)

        # rows mirrored about the middle tie; from row 0 down: unit, cascode tie, cascode
        y_mid = snap(uh + 0.8 + 0.35 + TIE_W / 2)
        self.y_mid = y_mid
        y_ctie = snap(-0.62 - WELL_SPACE - 0.62 - TIE_W / 2)
        c_top = snap(y_ctie - TIE_W / 2 - 0.6)
        c_bot = snap(c_top - ch)
        c_well = snap(c_bot - 1.1)
        cx_off = snap((uw - cw) / 2)
        x_end = snap((len(ROWS[0]) - 1) * pitch + uw)
        self.x_end = x_end

        def fy(r, y):
            return snap(2 * y_mid - y) if r else y

        self.fy = fy
        self.rect("NWell", -0.62, -0.62, x_end + 0.62, fy(1, -0.62))
        self.rect("ThickGateOx", -0.62, -0.62, x_end + 0.62, fy(1, -0.62))

        self.vc_y = {}
        self.stubs = {}      # (row, net) -> [(x, y of the drain bar)]
        centroids = {}
        for r, k, name in slots:
            x = k * pitch
            flip = r == 1
            activ, strips, fingers = mos(d, self.cell(name), x, min(fy(r, 0.0), fy(r, uh)),
                                         False, flip)
            self.placed.append(name)
            dummy = name.startswith("MUD")
            yg = gate_bar(d, fingers, activ, not flip)
            strip_vias(d, strips if dummy else strips[0::2], fy(r, 0.6), fy(r, uh - 0.6), 6)
            if dummy:
                # gate, strips and the middle tie all on VDD
                self.rect("Metal1", fingers[0].left, yg, fingers[-1].right, y_mid)
                for b in strips[1:-1]:
                    self.rect("Metal1", b.left, fy(r, uh - 0.1), b.right, yg)
                continue
            bit = int(name[2])
            centroids.setdefault(bit, []).append(((activ.left + activ.right) / 2,
                                                  (activ.bottom + activ.top) / 2))
            for xv in (x + 1.0, x + uw / 2 - 2.0, x + uw / 2 + 2.0, x + uw - 1.0):
                d.via("Metal1", xv, yg, 1, 1, pad=0.055)

            # cascode under its unit, in a well of its own tied to U
            u_net = self.nets[name][0]
            c_name = "MC" + name[2:]
            self.check_nets(name, [u_net, "DACG", "VDD", "VDD"])
            g_net = self.nets[c_name][0]
            self.check_nets(c_name, [g_net, "VC", u_net, u_net])
            cact, cstrips, cfingers = mos(d, self.cell(c_name), x + cx_off,
                                          min(fy(r, c_bot), fy(r, c_top)), False, flip)
            self.placed.append(c_name)
            yt = fy(r, y_ctie)
            d.rect("Activ", x + cx_off, yt - TIE_W / 2, x + cx_off + cw, yt + TIE_W / 2)
            cont_row(d, x + cx_off + 0.1, x + cx_off + cw - 0.1, yt)
            drains = strips[1::2]
            bar = (min(drains[0].left, cstrips[0].left) - 0.1, yt - 0.25,
                   max(drains[-1].right, cstrips[-1].right) + 0.1, yt + 0.25)
            self.rect("Metal1", *bar, net=u_net)
            # the units of a group are alike, so their inner nodes are named for LVS
            d.label("Metal1", u_net, (bar[0] + bar[2]) / 2, yt, w=0.3)
            for b in drains:
                self.rect("Metal1", b.left, fy(r, 0.0), b.right, yt)
            for b in cstrips[0::2]:
                self.rect("Metal1", b.left, fy(r, c_top), b.right, yt)
            well = (x + cx_off - 0.62, fy(r, y_ctie + TIE_W / 2 + 0.62),
                    x + cx_off + cw + 0.62, fy(r, c_well))
            self.rect("NWell", *well)
            self.rect("ThickGateOx", *well)

            self.vc_y[r] = gate_bar(d, cfingers, cact, flip)
            cd = cstrips[1::2]
            yd = fy(r, c_bot + 0.7)
            strip_vias(d, cd, yd, yd, 1)
            self.rect("Metal2", cd[0].left - 0.1, yd - 0.3, cd[-1].right + 0.1, yd + 0.3)
            self.stubs.setdefault((r, g_net), []).append((cd[len(cd) // 2].center().x, yd))

        # middle tie on VDD under the gate line. Its Activ is cut in short pieces, since each
        # contact of a long tie becomes a node of Magic's resistance extraction.
        x_left = -0.62 - 1.0 - RAIL_W - 1.5
        self.x_left = x_left
        self.rect("Metal1", x_left, uh + 0.95, x_end, fy(1, uh + 0.95), net="VDD")
        for k in range(len(ROWS[0])):
            xc = k * pitch + uw / 2
            d.rect("Activ", xc - 2.0, y_mid - TIE_W / 2, xc + 2.0, y_mid + TIE_W / 2)
            cont_row(d, xc - 1.9, xc + 1.9, y_mid)

        # VDD sheets over the units, beside the gate line
        for r in (0, 1):
            self.rect("Metal2", x_left, fy(r, 0.3), x_end, fy(r, uh + 0.05), net="VDD")

        # DACG between them, from the left edge to the last unit
        last = max(k for _, k, n in slots if not n.startswith("MUD"))
        self.rect("Metal2", x_left, fy(0, uh + 0.405), last * pitch + uw,
                  fy(1, uh + 0.405), net="DACG")
        self.pins["DACG"] = ("Metal2", x_left + 0.3, y_mid)

        # left VDD rail over the sheets' ends
        self.x_rail = snap(-0.62 - 1.0 - RAIL_W / 2)
        for r in (0, 1):
            for y in (fy(r, 1.5), fy(r, uh - 1.5)):
                d.via("Metal2", self.x_rail, y, 3, 2, net="VDD")

        self.c_well = c_well
        self.pitch = pitch
        self.uw = uw
        self.report["centroids"] = {str(b): [round(sum(p[0] for p in v) / len(v), 3),
                                             round(sum(p[1] for p in v) / len(v), 3)]
                                    for b, v in sorted(centroids.items())}
        self.report["array_centre"] = [round(x_end / 2, 3), y_mid]
        self.report["slots"] = [[r, k, name] for r, k, name in slots]

    # DRAIN TRACKS AND LANES
    def tracks(self):
        """Each row's group drains join on a Metal3 track beyond the cascodes; the tracks of a
        group meet on a Metal2 lane right of the array."""
        d = self.d
        self.x_vc = snap(self.x_end + 0.62 + 2.0)
        self.lane_x = {b: snap(self.x_vc + LANE_PITCH * (i + 1)) for i, b in enumerate(BITS)}
        self.track_y = {}
        for r in (0, 1):
            present = [b for b in BITS if (r, "G%d" % b) in self.stubs]
            for i, b in enumerate(present):
                y = self.fy(r, self.c_well - 0.8 - TRACK_W / 2 - i * TRACK_PITCH)
                self.track_y[(r, b)] = y
                stubs = self.stubs[(r, "G%d" % b)]
                x1 = min(x for x, _ in stubs) - 0.5
                x2 = self.lane_x[b] + LANE_W / 2
                self.rect("Metal3", x1, y - TRACK_W / 2, x2, y + TRACK_W / 2, net="G%d" % b)
                for x, yd in stubs:
                    self.rect("Metal2", x - 0.3, yd, x + 0.3, y, net="G%d" % b)
                    d.via("Metal2", x, y, 1, 2, net="G%d" % b)
                d.via("Metal2", self.lane_x[b], y, 2, 2, net="G%d" % b)

        # VC of the two rows joined right of the array
        for r in (0, 1):
            y = self.vc_y[r]
            self.rect("Metal1", -0.62 - 0.5, y - 0.15, self.x_vc + 0.5, y + 0.15, net="VC")
            d.via("Metal1", self.x_vc, y, 2, 1, net="VC")
        self.rect("Metal2", self.x_vc - 0.5, self.vc_y[0], self.x_vc + 0.5, self.vc_y[1], net="VC")

    def lanes(self, ends):
        """Each group's lane from its tracks to the end of its segment into the switches."""
        for b in BITS:
            ys = [y for (r, bit), y in self.track_y.items() if bit == b] + [ends[b]]
            x = self.lane_x[b]
            self.rect("Metal2", x - LANE_W / 2, min(ys) - 0.5, x + LANE_W / 2, max(ys) + 0.5,
                      net="G%d" % b)

    # SWITCHES
    def switch_pair(self, bit, y0, x_dev):
        """MW (G to SUM) and MX (G to VSS) side by side over one source bar, gates on top."""
        d = self.d
        mw, mx = "MW%d" % bit, "MX%d" % bit
        g = "G%d" % bit
        self.check_nets(mw, ["SUM", "D%dB" % bit, g, "VDD"])
        self.check_nets(mx, ["VSS", "D%d" % bit, g, "VDD"])
        w, h = self.size_of(mw)
        a_w, s_w, f_w = mos(d, self.cell(mw), x_dev, y0)
        a_x, s_x, f_x = mos(d, self.cell(mx), x_dev + w + SWITCH_GAP, y0)
        self.placed += [mw, mx]
        right = a_x.right

        # sources down to the G bar, the G segment's landing at its left end
        ys = snap(y0 - 1.2)
        for b in s_w[0::2] + s_x[0::2]:
            self.rect("Metal1", b.left, ys, b.right, y0 + 0.1)
        x_land = snap(x_dev - 1.4)
        self.rect("Metal1", x_land - 0.45, ys - 0.4, right, ys + 0.4, net=g)
        via_stack(d, "Metal1", "Metal3", x_land, ys, 2, 2, net=g)

        # drains: SUM on to the SUM lane, VSS on to the ring
        y_sum, y_vss = snap(y0 + h - 0.5), snap(y0 + h - 1.5)
        strip_vias(d, s_w[1::2], y_sum, y_sum, 1)
        strip_vias(d, s_x[1::2], y_vss, y_vss, 1)
        self.rect("Metal2", s_w[1].left - 0.1, y_sum - 0.25, self.x_sum, y_sum + 0.25, net="SUM")
        d.via("Metal2", self.x_sum, y_sum, 1, 2, net="SUM")
        self.sum_ys.append(y_sum)
        self.rect("Metal2", s_x[1].left - 0.1, y_vss - 0.25, self.ring[2], y_vss + 0.25,
                  net="VSS")
        d.via("Metal1", self.ring[2] - RING_W / 2, y_vss, 1, 2, net="VSS")

        # gates: MW's on Metal2 over MX's bar, MX's on Metal1
        yg = gate_bar(d, f_w, a_w, True)
        d.via("Metal1", f_w[-1].right - 0.2, yg, 1, 1, pad=0.055)
        self.rect("Metal2", f_w[-1].right - 0.4, yg - 0.15, self.digi_x["D%dB" % bit], yg + 0.15)
        gate_bar(d, f_x, a_x, True, x2=self.digi_x["D%d" % bit])
        via_stack(d, "Metal2", "Metal4", self.digi_x["D%dB" % bit], yg, 1, 1)
        via_stack(d, "Metal1", "Metal4", self.digi_x["D%d" % bit], yg, 1, 1)
        self.digi_ends["D%dB" % bit].append(yg)
        self.digi_ends["D%d" % bit].append(yg)

        # well, tie
        self.well(x_dev, y0 - 2.6, right, y0 + h + 1.1, y0 - 2.6)
        return ys, y0 + h + 1.1

    def sign_pair(self, y0, x_dev):
        """MSP and MSN mirrored, sources on the SUM bar, drains up to OUTP and OUTN, gates
        below."""
        d = self.d
        self.check_nets("MSP", ["OUTP", "D4", "SUM", "VDD"])
        self.check_nets("MSN", ["OUTN", "D4B", "SUM", "VDD"])
        w, h = self.size_of("MSP")
        a_p, s_p, f_p = mos(d, self.cell("MSP"), x_dev, y0)
        a_n, s_n, f_n = mos(d, self.cell("MSN"), x_dev + w + SWITCH_GAP, y0, True)
        self.placed += ["MSP", "MSN"]

        y_sum = snap(y0 + 1.0)
        strip_vias(d, s_p[0::2] + s_n[0::2], y_sum, y_sum, 1)
        self.rect("Metal2", a_p.left, y_sum - 0.3, self.x_sum + 0.3, y_sum + 0.3, net="SUM")
        d.via("Metal2", self.x_sum, y_sum, 1, 2, net="SUM")
        self.sum_ys.append(y_sum)

        y_out = snap(y0 + h + 0.85)
        for act, strips, net in ((a_p, s_p, "OUTP"), (a_n, s_n, "OUTN")):
            drains = strips[1::2]
            for b in drains:
                self.rect("Metal1", b.left, y0 + h - 0.1, b.right, y_out)
            lo = min(b.left for b in drains) - 0.1
            hi = max(b.right for b in drains) + 0.1
            self.rect("Metal1", lo, y_out - 0.25, hi, y_out + 0.25, net=net)
            xc = snap((act.left + act.right) / 2)
            via_stack(d, "Metal1", "Metal3", xc, y_out, 3, 1, net=net)
            self.outs[net] = (xc, y_out)

        yg = gate_bar(d, f_p, a_p, False)
        d.via("Metal1", f_p[-1].right - 0.2, yg, 1, 1, pad=0.055)
        self.rect("Metal2", f_p[-1].right - 0.4, yg - 0.15, self.digi_x["D4"], yg + 0.15)
        gate_bar(d, f_n, a_n, False, x2=self.digi_x["D4B"])
        via_stack(d, "Metal2", "Metal4", self.digi_x["D4"], yg, 1, 1)
        via_stack(d, "Metal1", "Metal4", self.digi_x["D4B"], yg, 1, 1)
        self.digi_ends["D4"].append(yg)
        self.digi_ends["D4B"].append(yg)
        self.well(x_dev, y0 - 2.0, a_n.right, y0 + h + 0.62, y0 - 2.0)
        return y0 - 2.92, y_out

    def well(self, x1, y1, x2, y2, y_tie):
        """An NWell on VDD around a band from x1 to x2, its tie at y_tie to the column's VDD
        rail."""
        d = self.d
        d.rect("Activ", x1, y_tie - TIE_W / 2, x2, y_tie + TIE_W / 2)
        cont_row(d, x1 + 0.1, x2 - 0.1, y_tie)
        self.rect("Metal1", self.x_vdd - 0.6, y_tie - 0.2, x2, y_tie + 0.2, net="VDD")
        via_stack(d, "Metal1", "Metal4", self.x_vdd, y_tie, 2, 1, net="VDD")
        box = (x1 - 0.62, min(y1, y_tie) - 0.92, x2 + 0.62, y2)
        self.rect("NWell", *box)
        self.rect("ThickGateOx", *box)

    def inverters(self, y_i):
        """One inverter a bit under its two lanes, on a VSS tie below and a VDD tie above."""
        d = self.d
        y_n, y_p = snap(y_i + 1.45), snap(y_i + 3.95)
        y_c, y_top = snap(y_i + 3.2), snap(y_i + 6.85)
        xs = []
        for bit in range(5):
            p, n = "MIP%d" % bit, "MIN%d" % bit
            self.check_nets(p, ["D%dB" % bit, "D%d" % bit, "VDD", "VDD"])
            self.check_nets(n, ["D%dB" % bit, "D%d" % bit, "VSS", "VSS"])
            x_in, x_out = self.digi_x["D%d" % bit], self.digi_x["D%dB" % bit]
            flip = x_out < x_in
            x0 = snap(min(x_in, x_out) + 0.0)
            a_n, s_n, f_n = mos(d, self.cell(n), x0, y_n, flip)
            a_p, s_p, f_p = mos(d, self.cell(p), x0, y_p, flip)
            self.placed += [p, n]
            xs += [a_n.left, a_n.right]
            f = f_n[0]
            d.rect("GatPoly", f.left, f_n[0].top, f.right, f_p[0].bottom)
            xc = snap(f.center().x)
            d.rect("Cont", xc - 0.08, y_c - 0.08, xc + 0.08, y_c + 0.08)
            self.rect("Metal1", xc - 0.15, y_c - 0.15, xc + 0.15, y_c + 0.15)
            d.via("Metal1", xc, y_c, 1, 1, pad=0.055)
            self.rect("Metal2", min(xc, x_in) - 0.15, y_c - 0.15, max(xc, x_in) + 0.15,
                      y_c + 0.15, net="D%d" % bit)
            via_stack(d, "Metal2", "Metal4", x_in, y_c, 1, 1)
            self.digi_ends["D%d" % bit].append(y_c)

            out = s_n[1].center().x
            self.rect("Metal1", out - 0.08, y_n, out + 0.08, y_p + 2.0)
            y_o = snap(y_p + 1.0)
            d.via("Metal1", out, y_o, 1, 1, pad=0.05)
            self.rect("Metal2", min(out, x_out) - 0.15, y_o - 0.15, max(out, x_out) + 0.15,
                      y_o + 0.15, net="D%dB" % bit)
            via_stack(d, "Metal2", "Metal4", x_out, y_o, 1, 1)
            self.digi_ends["D%dB" % bit].append(y_o)

            src_n, src_p = s_n[0], s_p[0]
            self.rect("Metal1", src_n.left, y_i + 0.3, src_n.right, y_n + 0.1)
            self.rect("Metal1", src_p.left, y_p + 1.9, src_p.right, y_top)
        x1, x2 = min(xs), max(xs)
        tap_strip(d, x1, x2, y_i + 0.3, True, self.ring[2])
        d.rect("Activ", x1, y_top - TIE_W / 2, x2, y_top + TIE_W / 2)
        cont_row(d, x1 + 0.1, x2 - 0.1, y_top)
        self.rect("Metal1", self.x_vdd - 0.6, y_top - 0.2, x2, y_top + 0.2, net="VDD")
        via_stack(d, "Metal1", "Metal4", self.x_vdd, y_top, 2, 1, net="VDD")
        well = (x1 - 0.62, y_p - 0.62, x2 + 0.62, y_top + TIE_W / 2 + 0.62)
        self.rect("NWell", *well)
        self.rect("ThickGateOx", x1 - 0.62, y_n - 0.52, x2 + 0.62, well[3])
        return y_i

    # VC BIAS
    def bias(self, y_top):
        """MCB and the rppd chain from VC to VSS, in bands of four under the array, on an
        NWell tied to VDD."""
        d = self.d
        chain = ["RCB_%d" % i for i in range(1, 12)]
        node = "VC"
        for name in chain:
            first, second, body = self.nets[name]
            if first != node or body != "VDD":
                raise ValueError("%s does not follow on from %s over VDD" % (name, node))
            node = second
        if node != "VSS":
            raise ValueError("the rppd chain ends on %s, not VSS" % node)
        self.check_nets("MCB", ["VC", "VC", "VDD", "VDD"])

        cell = self.cell(chain[0])
        bb = cell.dbbox()
        length = bb.height()
        pins = d.pins(cell, "Metal1.pin")
        x0 = 0.0
        step = snap(length + RES_GAP)
        y_band = [snap(y_top - 0.9 - j * RES_PITCH) for j in range(3)]
        ends = []       # per resistor: (left pin box, right pin box) in top um
        for i, name in enumerate(chain):
            band, k = divmod(i, 4)
            slot = k if band % 2 == 0 else 3 - k
            x = x0 + slot * step
            trans = db.DTrans(db.DTrans.R90, db.DVector(x + bb.top, y_band[band] - bb.left))
            d.top.insert(db.DCellInstArray(cell.cell_index(), trans))
            self.placed.append(name)
            boxes = sorted((p.transformed(trans) for p in pins), key=lambda p: p.center().x)
            ends.append(boxes if band % 2 == 0 else boxes[::-1])
        # each resistor's far end to the next one's near end
        for a, b in zip(ends, ends[1:]):
            pa, pb = a[1], b[0]
            ca, cb = pa.center(), pb.center()
            if abs(ca.y - cb.y) < 0.01:
                self.rect("Metal1", min(ca.x, cb.x) - 0.2, ca.y - 0.2, max(ca.x, cb.x) + 0.2,
                          ca.y + 0.2)
            else:
                self.rect("Metal1", ca.x - 0.2, min(ca.y, cb.y) - 0.15, ca.x + 0.2,
                          max(ca.y, cb.y) + 0.15)
        chain_right = x0 + 4 * step - RES_GAP

        # MCB left of the chain, its drain and gate on VC with the chain's first end
        mw, mh = self.size_of("MCB")
        y_m = snap(y_band[0] + 0.9 - mh)
        x_m = snap(x0 - 2.5 - mw)
        a_m, s_m, f_m = mos(d, self.cell("MCB"), x_m, y_m)
        self.placed.append("MCB")
        yg = gate_bar(d, f_m, a_m, True, x2=s_m[1].right)
        self.rect("Metal1", s_m[1].left, a_m.top - 0.1, s_m[1].right, yg)
        vc_pin = ends[0][0].center()
        self.rect("Metal1", s_m[1].left, vc_pin.y - 0.2, vc_pin.x + 0.2, vc_pin.y + 0.2, net="VC")
        self.rect("Metal1", s_m[1].left, vc_pin.y - 0.2, s_m[1].right, yg)

        # VC up to row 0's line
        x_up = snap(self.uw / 2)
        d.via("Metal1", vc_pin.x, vc_pin.y, 1, 1, net="VC")
        self.rect("Metal2", vc_pin.x - 0.15, vc_pin.y - 0.15, x_up + 0.3, vc_pin.y + 0.15)
        self.rect("Metal2", x_up - 0.3, vc_pin.y - 0.15, x_up + 0.3, self.vc_y[0], net="VC")
        d.via("Metal1", x_up, self.vc_y[0], 2, 1, net="VC")

        # VDD: MCB's source and the well's tie from the left rail
        y_tie = snap(y_m - 0.4 - 0.6 - TIE_W / 2)
        d.rect("Activ", x_m, y_tie - TIE_W / 2, x_m + 4.0, y_tie + TIE_W / 2)
        cont_row(d, x_m + 0.1, x_m + 3.9, y_tie)
        self.rect("Metal1", x_m, y_tie - 0.2, max(x_m + 4.0, self.x_rail + 0.5), y_tie + 0.2,
                  net="VDD")
        self.rect("Metal1", s_m[0].left, y_tie, s_m[0].right, a_m.top - 0.4)
        via_stack(d, "Metal1", "Metal3", self.x_rail, y_tie, 2, 1, net="VDD")
        self.y_vdd_low = y_tie

        # last end down to the ring
        last = ends[-1][1].center()
        well_bot = snap(min(y_tie - TIE_W / 2, y_band[-1]) - 1.0)
        self.rect("NWell", x_m - 1.0, well_bot, chain_right + 1.0, y_band[0] + 0.9 + 1.0)
        self.vss_drop = (last.x, last.y)
        return well_bot, x_m - 1.0, chain_right + 1.0


def main():
    devices, nets = load(REC)
    dac = Dac(devices, nets)
    d = dac.d
    dac.array(assign(devices, nets))
    dac.tracks()

    # COLUMN PLAN: G lanes, VDD rail, switches, SUM lane, digital lanes
    dac.x_vdd = snap(max(dac.lane_x.values()) + LANE_W / 2 + 1.0 + RAIL_W / 2)
    x_dev = snap(dac.x_vdd + RAIL_W / 2 + 2.5)
    widths = [2 * dac.size_of("MW%d" % b)[0] + SWITCH_GAP for b in BITS]
    widths.append(2 * dac.size_of("MSP")[0] + SWITCH_GAP)
    dac.x_sum = snap(x_dev + max(widths) + 1.5)
    dac.digi_x = {net: snap(dac.x_sum + 2.0 + DIGI_PITCH * i) for i, net in enumerate(DIGITAL)}
    dac.digi_ends = {net: [] for net in DIGITAL}
    ring_right = snap(max(dac.digi_x.values()) + DIGI_W / 2 + RING_CLEAR + RING_W)
    dac.ring = [None, None, ring_right, None]
    dac.sum_ys = []
    dac.outs = {}

    # bands from the top down
    top = max(dac.track_y.values()) + 1.0
    _, sign_h = dac.size_of("MSP")
    y0 = snap(top - sign_h - 0.85)
    low, _ = dac.sign_pair(y0, x_dev)
    ends = {}
    for b in BITS:
        _, h = dac.size_of("MW%d" % b)
        y0 = snap(low - BAND_GAP - h - 1.1)
        ends[b], _ = dac.switch_pair(b, y0, x_dev)
        low = y0 - 3.52
    y_inv = snap(low - BAND_GAP - 7.77)
    dac.inverters(y_inv)
    for b in BITS:
        x = dac.lane_x[b]
        for (r, bit), y in dac.track_y.items():
            if dac.lane_x[bit] > x and abs(y - ends[b]) < TRACK_W + 0.5:
                raise ValueError("segment G%d at y %.2f meets track G%d" % (b, ends[b], bit))
        # one segment from the lane into the pair; G3's alone joins the eight MSB units to
        # MW3 and MX3, so one cut opens the MSB leg (design review R7)
        dac.rect("Metal3", x - LANE_W / 2, ends[b] - 0.5, x_dev - 1.4, ends[b] + 0.5,
                 net="G%d" % b)
        d.via("Metal2", x, ends[b], 2, 2, net="G%d" % b)
    dac.report["g3_segment"] = [dac.lane_x[3] - LANE_W / 2, ends[3] - 0.5, x_dev - 1.4,
                                ends[3] + 0.5]
    dac.report["g3_drains"] = [list(p) for r in (0, 1) for p in dac.stubs[(r, "G3")]]
    dac.report["g3_landing"] = [x_dev - 1.4, ends[3]]
    dac.lanes(ends)
    dac.rect("Metal3", dac.x_sum - 0.5, min(dac.sum_ys) - 0.5, dac.x_sum + 0.5,
             max(dac.sum_ys) + 0.5, net="SUM")

    # VC BIAS under the array
    well_bot, chain_left, chain_right = dac.bias(min(dac.track_y.values()) - TRACK_W / 2 - 2.0)

    # RING
    x1 = snap(min(dac.x_left, chain_left) - RING_CLEAR - RING_W)
    y1 = snap(min(well_bot, y_inv) - RING_CLEAR - RING_W)
    y2 = snap(max(dac.track_y.values()) + TRACK_W / 2 + RING_CLEAR + RING_W + 1.0)
    dac.ring = [x1, y1, ring_right, y2]
    guard_ring(d, x1, y1, ring_right, y2, RING_W)
    x, y = dac.vss_drop
    dac.rect("Metal1", x - 0.2, y1 + RING_W / 2, x + 0.2, y, net="VSS")
    dac.pins["VSS"] = ("Metal1", x1 + RING_W / 2, (y1 + y2) / 2)

    # VDD: left rail, strap over the gate line, column rail
    dac.rect("Metal3", dac.x_rail - RAIL_W / 2, dac.y_vdd_low - 0.5, dac.x_rail + RAIL_W / 2,
             dac.fy(1, 1.0), net="VDD")
    via_stack(d, "Metal3", "Metal4", dac.x_rail, dac.y_mid, 3, 3, net="VDD")
    dac.rect("Metal4", dac.x_rail - 1.0, dac.y_mid - 1.5, dac.x_vdd, dac.y_mid + 1.5, net="VDD")
    dac.rect("Metal4", dac.x_vdd - RAIL_W / 2, y_inv, dac.x_vdd + RAIL_W / 2, top, net="VDD")
    dac.pins["VDD"] = ("Metal3", dac.x_rail, dac.y_mid + 3.0)

    # digital lanes; the inputs run on to the bottom edge
    for net, ys in dac.digi_ends.items():
        x = dac.digi_x[net]
        lo = y1 if not net.endswith("B") else min(ys) - 0.3
        dac.rect("Metal4", x - DIGI_W / 2, lo, x + DIGI_W / 2, max(ys) + 0.3, net=net)
        if not net.endswith("B"):
            dac.pins[net] = ("Metal4", x, y1 + 0.3)

    # outputs up to the top edge
    for net, (x, y) in dac.outs.items():
        dac.rect("Metal3", x - 0.5, y - 0.5, x + 0.5, y2, net=net)
        dac.pins[net] = ("Metal3", x, y2 - 0.3)

    missing = set(devices) - set(dac.placed)
    if missing or len(dac.placed) != len(set(dac.placed)):
        raise ValueError("placed %s; missing %s" % (dac.placed, sorted(missing)))
    for net in PORTS:
        metal, x, y = dac.pins[net]
        d.label(metal, net, x, y, w=0.3)
    dac.report["pins"] = {net: [m, round(x, 3), round(y, 3)]
                          for net, (m, x, y) in dac.pins.items()}
    dac.report["ring_um"] = dac.ring
    dac.report["width_um"] = round(ring_right - x1, 3)
    dac.report["height_um"] = round(y2 - y1, 3)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.write(OUT, os.path.splitext(OUT)[0] + ".routes.json", extra=dac.report)


main()
