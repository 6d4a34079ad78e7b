"""Drawing helpers shared by the layout generators (KLayout Python, klayout.db).

Every device is an SG13_dev PCell instance; routing, rings and labels are drawn shapes.
Coordinates are in um. Each drawn route is recorded with its net, so that a generator can
report the route's resistance (length / width x sheet resistance, plus vias).
"""
import json

import klayout.db as db

# (layer, datatype) of IHP SG13G2 drawing, pin and text layers.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "prBoundary": (189, 4),
}
for _m, _n in (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
               ("TopMetal1", 126)):
    LAYERS[_m + ".pin"] = (_n, 2)
    LAYERS[_m + ".text"] = (_n, 25)

# Sheet resistance of each metal (ohm/sq) and resistance of one cut (ohm): the typical corner
# of the kit's Magic extraction rules (ihp-sg13g2-extract.tech, milliohm per square).
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018}
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

# The via between a metal and the next one up, its size, space and enclosures (um).
UP = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4"),
      "Metal4": ("Via4", "Metal5"), "Metal5": ("TopVia1", "TopMetal1")}
CUT = {"Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22),
       "TopVia1": (0.42, 0.42), "Cont": (0.16, 0.18)}
GRID = 0.005   # the kit's manufacturing grid (um)


def snap(v):
    """Round a coordinate to the 5 nm grid."""
    return round(round(v / GRID) * GRID, 3)


ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Drawer:
    """One layout with its top cell, its drawn shapes and its ledger of routes."""

    def __init__(self, top_name):
        self.ly = db.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top_name)
        self.routes = []   # (net, layer, length_um, width_um)
        self.cuts = []     # (net, cut layer, count)
        self._pcells = {}
        self.graph = {}    # node -> {node: ohm}: the drawn routes as resistors
        self.terminals = {}  # net -> [terminal node]

    def layer(self, name):
        num, dt = LAYERS[name]
        return self.ly.layer(num, dt)

    def rect(self, name, x1, y1, x2, y2, net=None):
        """A drawn box; with a net it is a route piece whose resistance is recorded."""
        xa, xb = sorted((snap(x1), snap(x2)))
        ya, yb = sorted((snap(y1), snap(y2)))
        box = db.DBox(xa, ya, xb, yb)
        self.top.shapes(self.layer(name)).insert(box)
        if net is not None and name in SHEET_OHM:
            length, width = max(xb - xa, yb - ya), min(xb - xa, yb - ya)
            self.routes.append((net, name, length, width))
        return box

    def cut_array(self, cut, cx, cy, nx, ny, net=None):
        """nx x ny cuts centred on (cx, cy) at the minimum pitch; returns the array's box."""
        size, space = CUT[cut]
        pitch = size + space
        x0 = snap(cx - ((nx - 1) * pitch + size) / 2)
        y0 = snap(cy - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(cut, x0 + i * pitch, y0 + j * pitch,
                          x0 + i * pitch + size, y0 + j * pitch + size)
        if net is not None:
            self.cuts.append((net, cut, nx * ny))
        return db.DBox(x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)

    def via(self, lower, cx, cy, nx=1, ny=1, net=None, pad=0.06):
        """Cuts from metal `lower` to the next one up, with both metals around them."""
        cut, upper = UP[lower]
        box = self.cut_array(cut, cx, cy, nx, ny, net)
        if cut == "TopVia1":
            self.rect(lower, box.left - 0.1, box.bottom - 0.1, box.right + 0.1, box.top + 0.1)
            e = 0.42
            half = max(1.64, box.width() + 2 * e) / 2
            self.rect(upper, cx - half, cy - half, cx + half, cy + half)
            return box
        self.rect(lower, box.left - pad, box.bottom - pad, box.right + pad, box.top + pad)
        self.rect(upper, box.left - pad, box.bottom - pad, box.right + pad, box.top + pad)
        return box

    def stack(self, lower, upper, cx, cy, nx=2, ny=2, net=None):
        """Vias from metal `lower` up to metal `upper`, all centred on (cx, cy)."""
        for m in ORDER[ORDER.index(lower):ORDER.index(upper)]:
            if m == "Metal5":
                self.via(m, cx, cy, 1, 1, net)
            else:
                self.via(m, cx, cy, nx, ny, net)

    def pcell(self, name, params):
        """The cell of an SG13_dev PCell with these parameters, made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError("SG13_dev has no PCell %s (is KLAYOUT_PATH set?)" % name)
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell, x, y):
        """An instance of `cell` with its origin at (x, y) um."""
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def pins(self, cell, pin_layer):
        """The boxes of a PCell's pin shapes on one pin layer, in the cell's own um."""
        out = []
        for shape in cell.each_shape(self.layer(pin_layer)):
            out.append(shape.dbox)
        return sorted(out, key=lambda b: (b.center().y, b.center().x))

    def label(self, metal, text, x, y, w=0.4):
        """A port or net label: text on the metal's text layer and a pin box on its pin layer."""
        x, y = snap(x), snap(y)
        self.top.shapes(self.layer(metal + ".text")).insert(db.DText(text, x, y))
        self.top.shapes(self.layer(metal + ".pin")).insert(
            db.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2))

    def edge(self, a, b, ohm):
        """A resistive route piece between two nodes of the route graph."""
        self.graph.setdefault(a, {})[b] = ohm
        self.graph.setdefault(b, {})[a] = ohm

    def terminal(self, net, name):
        """A device terminal on `net`; returns its graph node."""
        node = ("T", name)
        self.terminals.setdefault(net, [])
        if node not in self.terminals[net]:
            self.terminals[net].append(node)
        self.graph.setdefault(node, {})
        return node

    def path_ohm(self, a, b):
        """The least resistance of one path from node a to node b (Dijkstra); an upper bound
        of the resistance between them, since parallel paths are not combined."""
        import heapq
        best = {a: 0.0}
        heap = [(0.0, 0, a)]
        count = 1
        while heap:
            r, _, n = heapq.heappop(heap)
            if n == b:
                return r
            if r > best.get(n, float("inf")):
                continue
            for m, ohm in self.graph.get(n, {}).items():
                if r + ohm < best.get(m, float("inf")):
                    best[m] = r + ohm
                    heapq.heappush(heap, (r + ohm, count, m))
                    count += 1
        raise ValueError("no drawn route from %s to %s" % (a, b))

    def worst_paths(self):
        """For each net: the pair of its terminals with the largest path resistance."""
        out = {}
        for net, nodes in self.terminals.items():
            worst = None
            for i, a in enumerate(nodes):
                for b in nodes[i + 1:]:
                    r = self.path_ohm(a, b)
                    if worst is None or r > worst[0]:
                        worst = (r, a[1], b[1])
            if worst is not None:
                out[net] = {"ohm": round(worst[0], 4), "from": worst[1], "to": worst[2]}
        return out

    def route_report(self):
        """Resistance of each net's drawn routing: sum over pieces of L/W x Rs, plus cuts."""
        nets = {}
        for net, layer, length, width in self.routes:
            nets.setdefault(net, {"wire_ohm": 0.0, "cuts": 0, "cut_ohm": 0.0, "pieces": 0})
            nets[net]["wire_ohm"] += length / width * SHEET_OHM[layer]
            nets[net]["pieces"] += 1
        for net, cut, count in self.cuts:
            nets.setdefault(net, {"wire_ohm": 0.0, "cuts": 0, "cut_ohm": 0.0, "pieces": 0})
            nets[net]["cuts"] += count
            nets[net]["cut_ohm"] += CUT_OHM[cut] / count
        return nets

    def write(self, path, report_path=None, extra=None):
        self.ly.write(path)
        if report_path:
            data = {"routes": self.route_report(), "worst_paths": self.worst_paths()}
            if extra:
                data.update(extra)
            with open(report_path, "w") as fh:
                json.dump(data, fh, indent=1, sort_keys=True)
