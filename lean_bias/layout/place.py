from lean_bias.layout.draw import snap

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
