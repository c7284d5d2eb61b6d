# LEF grid check

from decimal import Decimal

import klayout.db as kdb

from . import Result
from .library import LEF_DBU, QAError

NAME = "grid"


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
    summary = f"{values} coordinates, {len(findings)} points off the {_grid(library)} um grid"
    return Result(NAME, cell, summary, findings, {"values": values})


def _um(value):
    text = f"{Decimal(value) * Decimal(repr(LEF_DBU)):f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def test_grid(library, item):
    check(library, item).judge()
