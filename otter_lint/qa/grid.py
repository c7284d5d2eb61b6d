# LEF and GDS grid check

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

from . import Result
from .library import LEF_DBU, QAError

NAME = "grid"

# Grid-checked layers already read, by DRC deck
DECKS = {}

# Ruby of the kit's deck, read a line at a time with its comment cut off
CODE = re.compile(r"""(?:[^"'#]|"[^"]*"|'[^']*')*""")
OFFGRID_SECTION = re.compile(r"if\s+OFFGRID\b")
BLOCK = re.compile(r"(?:if|unless|while|until|case|def|class|module|begin)\b|.*\bdo(?:\s*\|[^|]*\|)?$")
ONGRID = re.compile(r"(\w+)\.ongrid\(\s*([\d.]+)\s*\)")
BINDING = re.compile(r"(\w+)\s*=(?!=)\s*(.+)")
SOURCE = re.compile(r"(?:polygons|input)\(\s*(.*?)\s*\)")
NUMBERS = re.compile(r"(\d+)\s*,\s*(\d+)")
PAIR = re.compile(r"""(["'])(\d+)/(\d+)\1""")


def items(library):
    """Each site, then each cell."""
    return [f"site {site.name}" for site in library.sites] + library.cells


def check(library, item):
    if item.startswith("site "):
        return _site(library, item[5:])
    return _macro(library, item)


def _grid(library):
    return Decimal(repr(library.grid))


def _site(library, name):
    site = next((site for site in library.sites if site.name == name), None)
    if site is None:
        raise QAError(f"{library.name} has no SITE {name}")
    grid = _grid(library)
    findings = [f"SITE {name} {what} {value} um is off the {grid} um grid ({site.path}:{site.line})"
                for what, value in (("width", site.width), ("height", site.height)) if value % grid]
    return Result(NAME, f"site {name}", f"SIZE {site.width} BY {site.height}, {2 - len(findings)} of 2 values on the grid",
                  findings, {"values": 2})


def _macro(library, cell):
    macro = library.macros.get(cell)
    if macro is None:
        raise QAError(f"{library.name} has no MACRO {cell}")
    step = round(library.grid / LEF_DBU)
    if abs(step * LEF_DBU - library.grid) > LEF_DBU / 1000 or step < 1:
        raise QAError(f"the grid {library.grid} um is no whole number of the LEF read unit {LEF_DBU} um")

    # Walk every vertex of every shape, the SIZE outline included; labels are KLayout's and not the LEF's
    macro.outline()
    layout = macro.layout
    seen, findings = set(), []
    values = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer, _, purpose = info.name.partition(".")
        if purpose == "LABEL":
            continue
        where = "SIZE and ORIGIN" if layer == "OUTLINE" else f"{layer} {purpose.lower() or 'shape'}"
        shapes = kdb.RecursiveShapeIterator(layout, macro.cell, index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                polygon = shape.polygon.transformed(shapes.trans())
                for point in polygon.each_point_hull():
                    values += 2
                    if (point.x % step or point.y % step) and (where, point.x, point.y) not in seen:
                        seen.add((where, point.x, point.y))
                        findings.append(f"{where} point ({_um(point.x)}, {_um(point.y)}) um is off the "
                                        f"{_grid(library)} um grid")
            shapes.next()
    if not values:
        raise QAError(f"{macro.lef}: macro {cell} has no shape")

    gds = _gds(library, cell)
    findings += gds["findings"]
    figures = {"values": values, "gds_values": gds["values"], "gds_texts": gds["texts"],
               "gds_findings": len(gds["findings"])}
    texts = f"{gds['texts']} text" + ("" if gds["texts"] == 1 else "s")
    summary = (f"LEF {values} coordinates, GDS {gds['values']} coordinates and {texts}, "
               f"{len(findings)} point{'' if len(findings) == 1 else 's'} off the {_grid(library)} um grid")
    return Result(NAME, cell, summary, findings, figures)


def _gds(library, cell):
    """Off-grid vertices on the layers that the deck leaves alone, and off-grid texts on every layer, of one GDS cell."""
    layout = library.layout(cell)
    top = layout.cell(cell)
    if top is None:
        raise QAError(f"the GDS of {library.name} holds no cell {cell}")
    if top.bbox().empty():
        raise QAError(f"GDS cell {cell} holds no shape")
    step = round(library.grid / layout.dbu)
    if abs(step * layout.dbu - library.grid) > layout.dbu / 1000 or step < 1:
        raise QAError(f"GDS cell {cell}: the grid {library.grid} um is no whole number of the database unit "
                      f"{layout.dbu:g} um")
    checked = deck_layers(library)
    names = {library.layer(name): name for name in library.template.layers}
    grid = _grid(library)

    # Check each vertex on the layers that the deck skips, unmerged so that no vertex hides under another shape
    seen, findings = set(), []
    values = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        if pair in checked or top.bbox_per_layer(index).empty():
            continue
        region = kdb.Region(top.begin_shapes_rec(index))
        region.merged_semantics = False
        values += 2 * region.edges().count()
        markers = sorted((marker.first.p1.x, marker.first.p1.y) for marker in region.grid_check(step, step).each())
        for x, y in markers:
            if (pair, x, y) not in seen:
                seen.add((pair, x, y))
                findings.append(f"GDS {_layer_name(pair, names)} shape vertex ({_um(x, layout.dbu)}, {_um(y, layout.dbu)}) "
                                f"um is off the {grid} um grid")

    # Check every text's origin, on every layer
    texts = 0
    shapes = kdb.RecursiveShapeIterator(layout, top, layout.layer_indexes())
    shapes.shape_flags = kdb.Shapes.STexts
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans())
        texts += 1
        if text.x % step or text.y % step:
            info = layout.get_info(shapes.layer())
            pair = (info.layer, info.datatype)
            if (pair, "text", text.x, text.y) not in seen:
                seen.add((pair, "text", text.x, text.y))
                findings.append(f"GDS {_layer_name(pair, names)} text \"{text.string}\" origin "
                                f"({_um(text.x, layout.dbu)}, {_um(text.y, layout.dbu)}) um is off the {grid} um grid")
        shapes.next()
    if not values and not texts:
        raise QAError(f"GDS cell {cell} holds no text and no shape outside the layers that the DRC deck "
                      f"{library.drc_deck} holds to the grid, so nothing is left to check")
    return {"values": values, "texts": texts, "findings": findings}


def _layer_name(pair, names):
    number = f"{pair[0]}/{pair[1]}"
    return f"{names[pair]} {number}" if pair in names else number


def deck_layers(library):
    """GDS layer/datatype pairs that the DRC deck's OFFGRID section holds to the library's grid."""
    if library.drc_deck is None:
        raise QAError(f"{library.name} names no DRC deck, so the layers that signoff holds to the grid are not known")
    found = read_deck(library.drc_deck)
    grid = _grid(library)
    for pair, (name, deck_grid, where) in found.items():
        if deck_grid <= 0 or deck_grid % grid:
            raise QAError(f"{where}: the deck holds {name} to {deck_grid} um, no whole number of the {grid} um grid")
    return found


def read_deck(path):
    """{(layer, datatype): (name, grid, where)} of each NAME.ongrid(GRID) in the deck's OFFGRID section, read once
    for each file."""
    path = Path(path)
    if path in DECKS:
        return DECKS[path]
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise QAError(f"DRC deck {path} cannot be read ({getattr(error, 'strerror', None) or error})") from None

    # Follow the bindings in file order, and resolve each checked name by the last one above it
    bindings, found, depth, sections = {}, {}, 0, 0
    for number, line in enumerate(lines, 1):
        code = CODE.match(line).group(0).strip()
        where = f"{path}:{number}"
        if not depth and OFFGRID_SECTION.match(code):
            depth, sections = 1, sections + 1
            continue
        if depth:
            if BLOCK.match(code):
                depth += 1
            elif code.split(" ")[0] == "end":
                depth -= 1
        if ".ongrid(" in code:
            ongrid = ONGRID.match(code)
            if not depth or not ongrid:
                raise QAError(f"{where}: cannot read the grid check {code!r}; the check reads NAME.ongrid(GRID) "
                              "in the OFFGRID section alone")
            name = ongrid.group(1)
            try:
                deck_grid = Decimal(ongrid.group(2))
            except InvalidOperation:
                raise QAError(f"{where}: cannot read the grid of {code!r}") from None
            found[_resolve(name, bindings, where)] = (name, deck_grid, where)
            continue
        binding = BINDING.fullmatch(code)
        if binding:
            bindings[binding.group(1)] = (binding.group(2), where)
    if not sections:
        raise QAError(f"DRC deck {path} has no OFFGRID section (if OFFGRID ... end)")
    if depth:
        raise QAError(f"DRC deck {path}: the OFFGRID section has no end")
    if not found:
        raise QAError(f"DRC deck {path}: the OFFGRID section holds no layer to the grid")
    DECKS[path] = found
    return found


def _resolve(name, bindings, where):
    """The layer/datatype pair of a name bound by polygons(L, D), input(L, D), or either with a "L/D" string."""
    if name not in bindings:
        raise QAError(f"{where}: {name} is held to the grid but bound to no layer above")
    value, bound = bindings[name]
    source = SOURCE.fullmatch(value)
    argument = source.group(1) if source else ""
    numbers = NUMBERS.fullmatch(argument)
    if numbers:
        return int(numbers.group(1)), int(numbers.group(2))
    if argument in bindings:
        argument = bindings[argument][0]
    pair = PAIR.fullmatch(argument)
    if pair:
        return int(pair.group(2)), int(pair.group(3))
    raise QAError(f"{bound}: cannot resolve {name} = {value} to one GDS layer/datatype")


def _um(value, unit=LEF_DBU):
    text = f"{Decimal(value) * Decimal(repr(unit)):f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def test_grid(library, item):
    check(library, item).judge()
