# Device primitives

# Lengths are nm on the 5 nm grid; a primitive returns (layer, (x0, y0, x1, y1), net)
LICON = 170
MCON = 170


def nm(value):
    """um to nm, on the 5 nm grid."""
    result = round(value * 1000)
    if result % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return result


def rect(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def diffusion(x0, x1, bottom, top, net=None):
    return [("diff", rect(x0, bottom, x1, top), net)]


def diff_contact(x, y, net):
    """licon on diffusion with li1 reaching 80 nm past it above and below (li.5)."""
    return [("licon1", box(x, y, LICON // 2, LICON // 2), net),
            ("li1", box(x, y, LICON // 2, LICON // 2 + 80), net)]


def gate(x, length, bottom, top, net):
    return [("poly", rect(x - length // 2, bottom, x + length // 2, top), net)]


def poly_contact(x, y, net):
    """Poly pad, licon and li1 pad; poly overlaps by 50 nm across and 80 nm along (licon.8, licon.8a)."""
    return [("poly", box(x, y, LICON // 2 + 50, LICON // 2 + 80), net),
            ("licon1", box(x, y, LICON // 2, LICON // 2), net),
            ("li1", box(x, y, LICON // 2, LICON // 2 + 80), net)]


def via(x, y, net):
    """mcon with met1 over it by 60 nm across and 30 nm along the track (met1.4, met1.5)."""
    return [("mcon", box(x, y, MCON // 2, MCON // 2), net),
            ("met1", box(x, y, MCON // 2 + 60, MCON // 2 + 30), net)]


def tap(x, y, width, height, net):
    """A tap: diffusion with one licon, li1 over it."""
    return [("tap", box(x, y, width // 2, height // 2), net),
            ("licon1", box(x, y, LICON // 2, LICON // 2), net)]
