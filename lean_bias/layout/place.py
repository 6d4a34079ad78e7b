import klayout.db as db

from lean_bias.layout.draw import ORDER, snap

CONT = 0.16
CONT_PITCH = 0.36


def cont_row(d, x1, x2, yc):
    """Contacts centred between x1 and x2 at the minimum pitch, one row at yc."""
    count = int((x2 - x1 - CONT) / CONT_PITCH) + 1
    x0 = snap((x1 + x2) / 2 - ((count - 1) * CONT_PITCH + CONT) / 2)
    for i in range(count):
        d.rect("Cont", x0 + i * CONT_PITCH, yc - CONT / 2, x0 + i * CONT_PITCH + CONT, yc + CONT / 2)


def cont_col(d, y1, y2, xc):
    count = int((y2 - y1 - CONT) / CONT_PITCH) + 1
    y0 = snap((y1 + y2) / 2 - ((count - 1) * CONT_PITCH + CONT) / 2)
    for i in range(count):
        d.rect("Cont", xc - CONT / 2, y0 + i * CONT_PITCH, xc + CONT / 2, y0 + i * CONT_PITCH + CONT)


def tap_strip(d, x1, x2, yc, p_type, m1_right):
    """A substrate (p+) or well (n+) tie: Activ, Cont and Metal1 from x1 to x2 at yc. Its
    Metal1 runs on to m1_right, where a stub picks it up."""
    d.rect("Activ", x1, yc - 0.3, x2, yc + 0.3)
    if p_type:
        d.rect("pSD", x1 - 0.2, yc - 0.5, x2 + 0.2, yc + 0.5)
    cont_row(d, x1 + 0.1, x2 - 0.1, yc)
    d.rect("Metal1", x1, yc - 0.2, m1_right, yc + 0.2)


def guard_ring(d, x1, y1, x2, y2, width):
    """A closed p+ ring (Activ, pSD, Cont, Metal1) with its outer edge on the box."""
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for (a, b, c, e) in sides:
        d.rect("Activ", a, b, c, e)
        d.rect("pSD", a - 0.2, b - 0.2, c + 0.2, e + 0.2)
        d.rect("Metal1", a, b, c, e)
    half = width / 2
    cont_row(d, x1 + 0.2, x2 - 0.2, y1 + half)
    cont_row(d, x1 + 0.2, x2 - 0.2, y2 - half)
    cont_col(d, y1 + width + 0.3, y2 - width - 0.3, x1 + half)
    cont_col(d, y1 + width + 0.3, y2 - width - 0.3, x2 - half)


def mos(d, cell, x, y, flip_x=False, flip_y=False):
    """A MOS PCell with its Activ's lower left corner at (x, y), mirrored across its own
    middle if asked. Returns the Activ box, the Metal1 strips in the PCell's order (even
    ones are sources) and the gate fingers, all in the top cell's um."""
    activ = max((s.dbox for s in cell.each_shape(d.layer("Activ"))), key=lambda b: b.area())
    rot = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
           (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
    trans = db.DTrans(rot, db.DVector(0, 0))
    moved = activ.transformed(trans)
    trans = db.DTrans(rot, db.DVector(x - moved.left, y - moved.bottom))
    d.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    strips = sorted((s.dbox for s in cell.each_shape(d.layer("Metal1"))), key=lambda b: b.left)
    fingers = sorted((s.dbox for s in cell.each_shape(d.layer("GatPoly"))), key=lambda b: b.left)
    return (activ.transformed(trans), [b.transformed(trans) for b in strips],
            [b.transformed(trans) for b in fingers])


def gate_bar(d, fingers, activ, above, x1=None, x2=None):
    """Poly across the fingers' ends above or below the Activ, a contact row on each finger
    and a Metal1 bar from x1 to x2 (the fingers' span by default). Returns the bar's y."""
    sign = 1 if above else -1
    edge = activ.top if above else activ.bottom
    fingers = sorted(fingers, key=lambda b: b.left)
    d.rect("GatPoly", fingers[0].left, edge + sign * 0.18, fingers[-1].right, edge + sign * 0.8)
    yg = snap(edge + sign * 0.55)
    for f in fingers:
        count = max(1, min(8, int((f.width() - 0.3) / 0.5)))
        pitch = f.width() / count
        for i in range(count):
            cx = snap(f.left + (i + 0.5) * pitch)
            d.rect("Cont", cx - 0.08, yg - 0.08, cx + 0.08, yg + 0.08)
    x1 = fingers[0].left if x1 is None else x1
    x2 = fingers[-1].right if x2 is None else x2
    d.rect("Metal1", x1, yg - 0.15, x2, yg + 0.15)
    return yg


def strip_vias(d, strips, y1, y2, count):
    """Via1 cuts up each strip, `count` of them evenly between y1 and y2, with Metal1 and
    Metal2 pads."""
    for b in strips:
        for i in range(count):
            yc = y1 if count == 1 else y1 + (y2 - y1) * i / (count - 1)
            d.via("Metal1", b.center().x, snap(yc), 1, 1, pad=0.05)


def via_stack(d, lower, upper, cx, cy, nx=1, ny=1, net=None, pad=0.12):
    """Vias from metal `lower` up to `upper` centred on (cx, cy), each metal's pad wide enough
    for the minimum area where nothing else lands on it."""
    for m in ORDER[ORDER.index(lower):ORDER.index(upper)]:
        d.via(m, cx, cy, nx, ny, net, pad=pad)
