# Pin access check

import dataclasses
from decimal import Decimal
from math import isqrt

import klayout.db as kdb

from .. import techlef
from . import Result
from .library import LEF_DBU, OWN, PIN_PROPERTY, QAError

NAME = "pin_access"

# Layers of the pin, the cut and the landing
PIN_LAYER, CUT_LAYER, TRACK_LAYER = "li1", "mcon", "met1"

# Where a point's x sits against the pin layer's tracks
KINDS = ("on", "half", "off")

# Rules already read, by tech LEF and grid
READ = {}


@dataclasses.dataclass(frozen=True)
class Via:
    """One DEFAULT via from the pin layer to the track layer; boxes around its centre in LEF read units."""
    name: str
    cut: tuple
    pin: tuple
    landing: tuple


@dataclasses.dataclass(frozen=True)
class Rules:
    """The tech LEF rules of an access point, in LEF read units (LEF_DBU)."""
    grid: int
    column_pitch: int
    column_track: int
    track_pitch: int
    track_offset: int
    vias: tuple
    cut_spacing: int
    pin_spacing: tuple
    spacing: tuple
    pin_enclosure: tuple


@dataclasses.dataclass
class Access:
    """Access points of one pin: grid intervals of x on each met1 track, and what removed the rest."""
    tracks: dict
    counts: dict
    template: list
    tried: int
    blocked: dict

    @property
    def total(self):
        return sum(self.counts.values())


def _units(value, what, where):
    units = Decimal(value) / Decimal(repr(LEF_DBU))
    if units != units.to_integral_value():
        raise QAError(f"{where}: {what} {value} is finer than the read unit")
    return int(units)


def _box(rect, via):
    return tuple(_units(value, f"VIA {via.name} RECT", f"{via.path}:{via.line}") for value in rect)


def _vias(path):
    """Every DEFAULT via whose layers are the pin, cut and track layers, each shape once."""
    found, seen = [], set()
    for via in techlef.vias(path):
        if not via.default or via.layers() != {PIN_LAYER, CUT_LAYER, TRACK_LAYER}:
            continue
        if any(len(via.rects[layer]) != 1 for layer in via.rects):
            raise QAError(f"{path}:{via.line}: VIA {via.name} has more than one RECT on a layer, "
                          f"which the check does not model")
        shapes = tuple(_box(via.rects[layer][0], via) for layer in (CUT_LAYER, PIN_LAYER, TRACK_LAYER))
        if shapes not in seen:
            seen.add(shapes)
            found.append(Via(via.name, *shapes))
    if not found:
        raise QAError(f"tech LEF {path} has no DEFAULT VIA of {PIN_LAYER}, {CUT_LAYER} and {TRACK_LAYER}")
    return tuple(found)


def rules(library):
    """Read the pin, cut and track layers and their vias from the library's tech LEF, once for each file."""
    key = (library.tech_lef, library.grid)
    if key in READ:
        return READ[key]
    try:
        layers = techlef.read(library.tech_lef)
        pin, cut, track = (techlef.layer(layers, name, library.tech_lef) for name in (PIN_LAYER, CUT_LAYER, TRACK_LAYER))
        if pin.need("direction") != "VERTICAL" or track.need("direction") != "HORIZONTAL":
            raise QAError(f"{library.tech_lef}: the check needs {PIN_LAYER} VERTICAL and {TRACK_LAYER} HORIZONTAL, "
                          f"not {pin.direction} and {track.direction}")
        column_pitch, column_offset = pin.track(0)
        track_pitch, track_offset = track.track(1)
        where = f"{library.tech_lef}"
        below = sorted(cut.need("below"))
        found = Rules(
            grid=_units(Decimal(repr(library.grid)), "MANUFACTURINGGRID", where),
            column_pitch=_units(column_pitch, f"LAYER {PIN_LAYER} PITCH", where),
            column_track=_units(column_offset, f"LAYER {PIN_LAYER} OFFSET", where),
            track_pitch=_units(track_pitch, f"LAYER {TRACK_LAYER} PITCH", where),
            track_offset=_units(track_offset, f"LAYER {TRACK_LAYER} OFFSET", where),
            vias=_vias(library.tech_lef),
            cut_spacing=_units(cut.least_spacing(), f"LAYER {CUT_LAYER} SPACING", where),
            pin_spacing=tuple((_units(width, "SPACINGTABLE WIDTH", where), _units(space, "SPACINGTABLE spacing", where))
                              for width, space in pin.need("spacing")),
            spacing=tuple((_units(width, "SPACINGTABLE WIDTH", where), _units(space, "SPACINGTABLE spacing", where))
                          for width, space in track.need("spacing")),
            pin_enclosure=(_units(below[0], "ENCLOSURE BELOW", where), _units(below[1], "ENCLOSURE BELOW", where)),
        )
    except techlef.TechLefError as error:
        raise QAError(str(error)) from None
    if found.grid <= 0 or found.column_pitch % (2 * found.grid) or found.column_track % found.grid \
            or found.track_pitch % found.grid or found.track_offset % found.grid:
        raise QAError(f"{library.tech_lef}: the {PIN_LAYER} and {TRACK_LAYER} tracks are not on the "
                      f"{library.grid} um grid")
    READ[key] = found
    return found


def items(library):
    return library.cells


def spacing(table, width):
    """Spacing to a shape of the given width, from a spacing table."""
    return max(space for least, space in table if width >= least)


@dataclasses.dataclass
class Shapes:
    """A macro's shapes by layer, each with its pin name or None for an obstruction."""
    layers: dict

    def of(self, layer, pin=None, others=False):
        found = self.layers.get(layer, [])
        if others:
            return [box for box, owner in found if owner != pin]
        return [box for box, owner in found if owner == pin]


def shapes(macro):
    """Boxes of the pin, cut and track layers; every other purpose than LABEL counts, OBS as no pin."""
    layout, cell = macro.layout, macro.cell
    found = {}
    for index in layout.layer_indexes():
        layer, _, purpose = layout.get_info(index).name.partition(".")
        if layer not in (PIN_LAYER, CUT_LAYER, TRACK_LAYER) or purpose == "LABEL":
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            owner = None
            if shape.prop_id:
                names = dict(layout.properties(shape.prop_id))
                owner = names.get(PIN_PROPERTY)
            polygon = shape.polygon
            boxes = [polygon.bbox()] if polygon.is_box() else \
                [part.bbox() for part in kdb.Region(polygon).decompose_trapezoids_to_region().each()]
            found.setdefault(layer, []).extend((box, owner) for box in boxes)
    return Shapes(found)


# Grid intervals: sorted, disjoint (low, high) pairs of grid positions, both ends included

def _aligned(low, high, grid):
    low, high = -(-low // grid) * grid, (high // grid) * grid
    return [(low, high)] if low <= high else []


def _union(intervals, grid):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1] + grid:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _subtract(intervals, low, high, grid):
    """Remove every grid position from low to high."""
    cut = _aligned(low, high, grid)
    if not cut:
        return intervals
    low, high = cut[0]
    kept = []
    for start, end in intervals:
        if end < low or start > high:
            kept.append((start, end))
            continue
        if start < low:
            kept.append((start, low - grid))
        if end > high:
            kept.append((high + grid, end))
    return kept


def _count(intervals, grid, pitch=None, offset=0):
    """Grid positions in the intervals, or those at offset + k * pitch."""
    if pitch is None:
        return sum((high - low) // grid + 1 for low, high in intervals)
    return sum((high - offset) // pitch - (low - 1 - offset) // pitch for low, high in intervals)


def _forbidden(shape, via_box, y, space):
    """x range in which a via shape at height y comes nearer than space to a box, or None."""
    bottom, top = y + via_box[1], y + via_box[3]
    dy = max(shape.bottom - top, bottom - shape.top, 0)
    if dy >= space:
        return None

    # Take the least horizontal gap that keeps the corner distance, which is Euclidean
    need = isqrt(space * space - dy * dy - 1) + 1
    return shape.left - via_box[2] - need + 1, shape.right - via_box[0] + need - 1


def _clear(stage, near, via_box, y, grid, own=()):
    """Remove the positions at which a via shape comes too near any of the (box, space) pairs."""
    if not stage:
        return stage
    low, high = stage[0][0] + via_box[0], stage[-1][1] + via_box[2]
    bottom, top = y + via_box[1], y + via_box[3]
    for box, space in near:
        if box.left >= high + space or box.right <= low - space or box.bottom >= top + space \
                or box.top <= bottom - space:
            continue
        span = _forbidden(box, via_box, y, space)
        if not span:
            continue

        # Spare the one position at which the via's cut is the pin's own cut
        same = box.left - via_box[0]
        if box in own and box.bottom == bottom and box.top == top and box.right == same + via_box[2]:
            stage = _subtract(stage, span[0], same - 1, grid)
            stage = _subtract(stage, same + 1, span[1], grid)
        else:
            stage = _subtract(stage, *span, grid)
        if not stage:
            break
    return stage


def _width(box):
    return min(box.width(), box.height())


def _width_of(box):
    return min(box[2] - box[0], box[3] - box[1])


def _near(boxes, low, high, reach):
    """Boxes whose y range comes within reach of low to high."""
    return [box for box in boxes if box.bottom < high + reach and box.top > low - reach]


def _access(rules, drawn, pin, boxes, template):
    """Access points of one pin on every met1 track that a via over it can sit on."""
    region = kdb.Region(boxes)
    region.merge()
    pieces = [part.bbox() for part in region.decompose_trapezoids_to_region().each()]
    bounds, grid = region.bbox(), rules.grid
    lowest = min(via.pin[1] for via in rules.vias)
    highest = max(via.pin[3] for via in rules.vias)
    reach = max(max(space for _, space in rules.pin_spacing), max(space for _, space in rules.spacing),
                rules.cut_spacing) + max(max(abs(value) for value in via.landing + via.cut + via.pin) for via in rules.vias)
    window = (bounds.bottom - highest, bounds.top - lowest)
    others = _near(drawn.of(PIN_LAYER, pin, others=True), *window, reach)
    blockers = _near(drawn.of(TRACK_LAYER, pin, others=True), *window, reach)
    own_cuts = _near(drawn.of(CUT_LAYER, pin), *window, reach)
    cuts = [(box, rules.cut_spacing) for box in _near(drawn.of(CUT_LAYER, pin, others=True), *window, reach) + own_cuts]

    # Pair each neighbour with its spacing to each via's shapes
    near = {}
    for via in rules.vias:
        near[via] = (
            [(box, spacing(rules.pin_spacing, max(_width(box), _width_of(via.pin)))) for box in others],
            [(box, spacing(rules.spacing, max(_width(box), _width_of(via.landing)))) for box in blockers])

    # Walk the met1 tracks whose via li1 can overlap the pin
    first = -(-(window[0] + 1 - rules.track_offset) // rules.track_pitch)
    tracks, stages = {}, [0, 0, 0, 0]
    y = rules.track_offset + first * rules.track_pitch
    while y < window[1]:
        reached, patches = [[], [], [], []], {}
        for via in rules.vias:
            pin_near, track_near = near[via]

            # Overlap the pin with the via's li1, clear of other li1
            if via.pin not in patches:
                stage = []
                for piece in pieces:
                    if min(piece.top, y + via.pin[3]) > max(piece.bottom, y + via.pin[1]):
                        stage += _aligned(piece.left - via.pin[2] + 1, piece.right - via.pin[0] - 1, grid)
                stage = _union(stage, grid)
                patches[via.pin] = (stage, _clear(stage, pin_near, via.pin, y, grid))
            overlap, stage = patches[via.pin]
            reached[0] += overlap
            reached[1] += stage

            # Keep met1 spacing to obstructions and other pins, and cut spacing
            stage = _clear(stage, track_near, via.landing, y, grid)
            reached[2] += stage
            stage = _clear(stage, cuts, via.cut, y, grid, own_cuts)
            reached[3] += stage
        for k in range(4):
            stages[k] += _count(_union(reached[k], grid), grid)
        final = _union(reached[3], grid)
        if final:
            tracks[y] = final
        y += rules.track_pitch

    # Sort the points by where x sits against the li1 tracks
    counts = {"on": 0, "half": 0, "off": 0}
    for intervals in tracks.values():
        on = _count(intervals, grid, rules.column_pitch, rules.column_track)
        half = _count(intervals, grid, rules.column_pitch, rules.column_track + rules.column_pitch // 2)
        counts["on"] += on
        counts["half"] += half
        counts["off"] += _count(intervals, grid) - on - half
    held = _template(rules, region, tracks) if template else []
    blocked = {"li1": stages[0] - stages[1], "met1": stages[1] - stages[2], "cut": stages[2] - stages[3]}
    return Access(tracks, counts, held, stages[0], blocked)


def _template(rules, region, tracks):
    """Points on an li1 pin track whose whole cut, with its li1 enclosure, lies inside the pin."""
    across, along = rules.pin_enclosure
    held = []
    for y, intervals in tracks.items():
        for low, high in intervals:
            x = rules.column_track + -(-(low - rules.column_track) // rules.column_pitch) * rules.column_pitch
            while x <= high:
                if any((kdb.Region(kdb.Box(x + via.cut[0], y + via.cut[1], x + via.cut[2], y + via.cut[3])
                                   .enlarged(across, along)) - region).is_empty() for via in rules.vias):
                    held.append((x, y))
                x += rules.column_pitch
    return held


def access(library, cell, template=False):
    """{pin: Access} for each signal pin with a shape on the pin layer."""
    macro = library.macros.get(cell)
    if macro is None:
        raise QAError(f"{library.name} has no MACRO {cell}")
    found = rules(library)

    # Refuse a reading in which the LEF's pins and KLayout's named shapes differ, so that no pin goes unchecked
    named, listed = macro.pin_names(), set(macro.uses)
    if named != listed:
        raise QAError(f"{macro.lef}: macro {cell}: pins {', '.join(sorted(listed - named)) or 'none'} have no shape "
                      f"that KLayout named, and shapes name pins {', '.join(sorted(named - listed)) or 'none'} "
                      f"that the LEF text does not list")
    drawn = shapes(macro)
    supplies = set(macro.supplies())
    result = {}
    for pin in sorted(set(macro.uses) - supplies):
        boxes = drawn.of(PIN_LAYER, pin)
        if boxes:
            result[pin] = _access(found, drawn, pin, boxes, template)
    return result


def nm(value):
    return round(value * LEF_DBU * 1000)


def um(value):
    text = f"{Decimal(value) * Decimal(repr(LEF_DBU)):f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def describe(result):
    """The points of one pin as text: x ranges on each met1 track, in um."""
    parts = []
    for y, intervals in sorted(result.tracks.items()):
        spans = ", ".join(um(low) if low == high else f"{um(low)} to {um(high)}" for low, high in intervals)
        parts.append(f"y {um(y)}: x {spans}")
    return "; ".join(parts) or "none"


def check(library, cell, template=None):
    """Pin access of one cell; the template's rule is held on otter_ncl unless template says otherwise."""
    macro = library.macros.get(cell)
    if macro is None:
        raise QAError(f"{library.name} has no MACRO {cell}")
    template = library.name == OWN if template is None else template
    pins = access(library, cell, template)
    signals = sorted(set(macro.uses) - set(macro.supplies()))
    other = [pin for pin in signals if pin not in pins]
    found = rules(library)
    findings = []
    for pin, result in pins.items():
        if not result.tried:
            findings.append(f"pin {pin} has no access point: no {TRACK_LAYER} track comes near enough for a via's "
                            f"{PIN_LAYER} to overlap it")
        elif not result.total:
            findings.append(f"pin {pin} has no access point: of {result.tried} via positions on the "
                            f"{library.grid:g} um grid along the {TRACK_LAYER} tracks whose {PIN_LAYER} overlaps "
                            f"the pin, {result.blocked['li1']} come too near other {PIN_LAYER}, "
                            f"{result.blocked['met1']} put the {TRACK_LAYER} too near other {TRACK_LAYER} and "
                            f"{result.blocked['cut']} put the cut too near another {CUT_LAYER}")
        elif template and not result.template:
            findings.append(f"pin {pin} has no access point on an {PIN_LAYER} pin track that holds a whole "
                            f"{CUT_LAYER} cut with its {PIN_LAYER} enclosure (x = {um(found.column_track)} + "
                            f"{um(found.column_pitch)} k um at a {TRACK_LAYER} track); its {result.total} points "
                            f"are {result.counts['on']} on the tracks, {result.counts['half']} at half-tracks and "
                            f"{result.counts['off']} off them, at {describe(result)}")
    counts = {pin: result.total for pin, result in pins.items()}
    figures = {"points": counts, "other": other}
    for kind in KINDS:
        figures[f"{kind}_track"] = {pin: result.counts[kind] for pin, result in pins.items()}
    if template:
        figures["template"] = {pin: len(result.template) for pin, result in pins.items()}
    summary = "no signal pin" if not signals else f"no signal pin on {PIN_LAYER}"
    if counts:
        least = min(counts, key=lambda pin: (counts[pin], pin))
        figures.update(least=counts[least], least_pin=least)
        parts = [f"{pin} {result.counts['on']}/{result.counts['half']}/{result.counts['off']}"
                 for pin, result in pins.items()]
        summary = f"points on/half/off the {PIN_LAYER} tracks {', '.join(parts)}, least {counts[least]} on {least}"
        if template:
            summary += f"; on the template's tracks {', '.join(f'{pin} {len(result.template)}' for pin, result in pins.items())}"
    if other:
        summary += f"; not on {PIN_LAYER}, so not checked: {', '.join(other)}"
    return Result(NAME, cell, summary, findings, figures)


def test_pin_access(library, item):
    check(library, item).judge()
