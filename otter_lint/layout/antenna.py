# Pin antenna areas

import klayout.db as kdb

GATE = "ANTENNAGATEAREA"
DIFFUSION = "ANTENNADIFFAREA"


class AntennaError(Exception):
    pass


def areas(shapes, directions):
    """{pin: (keyword, area in nm2)}: the drawn gate area on an input's net, the drawn diffusion on an output's net."""
    shapes = _checked(shapes)
    if not isinstance(directions, dict):
        raise AntennaError(f"pin directions must be a dict, not {type(directions).__name__}")
    measured = {"INPUT": (GATE, gate_areas(shapes)), "OUTPUT": (DIFFUSION, diffusion_areas(shapes))}
    missing = {"INPUT": "gates no drawn channel", "OUTPUT": "reaches no drawn source or drain"}

    # Refuse a pin that measures nothing
    found = {}
    for pin, direction in sorted(directions.items()):
        if direction not in measured:
            raise AntennaError(f"pin {pin} has direction {direction!r}, neither INPUT nor OUTPUT")
        keyword, by_net = measured[direction]
        if not by_net.get(pin):
            raise AntennaError(f"{direction.lower()} {pin} {missing[direction]}, so it has no {keyword}")
        found[pin] = (keyword, by_net[pin])
    return found


def gate_areas(shapes):
    """{net: nm2} of poly over diffusion, each net's poly merged first so that overlapping lines count once."""
    shapes = _checked(shapes)
    diffusion = _region(shapes, "diff")
    found = {}
    for net in sorted({net for layer, _, net in shapes if layer == "poly"}, key=str):
        channel = _region([shape for shape in shapes if shape[2] == net], "poly") & diffusion
        if channel.is_empty():
            continue
        if net is None:
            raise AntennaError(f"poly with no net crosses diffusion at {_where(channel)}")
        found[net] = channel.area()
    return found


def diffusion_areas(shapes):
    """{net: nm2} of source and drain diffusion, each piece between poly lines taken once, by the net of its licons.

    A piece with no licon is the node between two abutting devices that nothing else reaches, so it joins no pin.
    """
    shapes = _checked(shapes)

    # Cut the diffusion at every poly line
    pieces = _region(shapes, "diff") - _region(shapes, "poly")

    # Name each piece by the licons on it
    contacts = [(kdb.Region(kdb.Box(*rect)), net) for layer, rect, net in shapes if layer == "licon1"]
    found = {}
    for piece in pieces.each():
        piece = kdb.Region(piece)
        nets = {net for contact, net in contacts if not (contact & piece).is_empty()}
        if None in nets:
            raise AntennaError(f"a licon with no net lands on diffusion at {_where(piece)}")
        if len(nets) > 1:
            raise AntennaError(f"diffusion at {_where(piece)} joins nets {', '.join(sorted(nets))}")
        if nets:
            net = nets.pop()
            found[net] = found.get(net, 0) + piece.area()
    return found


def _checked(shapes):
    """The shapes, refused when missing or not (layer, (x0, y0, x1, y1), net) in whole nm."""
    if not isinstance(shapes, (list, tuple)) or not shapes:
        raise AntennaError("no shapes to measure")
    for shape in shapes:
        if not (isinstance(shape, tuple) and len(shape) == 3 and isinstance(shape[0], str)):
            raise AntennaError(f"shape {shape!r} is not (layer, rectangle, net)")
        rect = shape[1]
        if not (isinstance(rect, tuple) and len(rect) == 4 and all(type(value) is int for value in rect)):
            raise AntennaError(f"{shape[0]} rectangle {rect!r} is not four whole nm")
        if rect[0] >= rect[2] or rect[1] >= rect[3]:
            raise AntennaError(f"{shape[0]} rectangle {rect!r} has no area")
    return shapes


def _region(shapes, layer):
    region = kdb.Region([kdb.Box(*rect) for shape_layer, rect, _ in shapes if shape_layer == layer])
    region.merge()
    return region


def _where(region):
    box = region.bbox()
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})"
