# Wells check

import klayout.db as kdb

from . import Result
from .library import QAError

NAME = "wells"
POWER, GROUND = "VPWR", "VGND"


def items(library):
    return library.cells


def band(library):
    """The nwell band of one row, bottom and top in um."""
    if library.band is not None:
        return library.band
    layout = library.layout(library.tap)
    nwell = _region(layout, library.tap, library.layer("nwell"))
    if nwell.is_empty():
        raise QAError(f"tap cell {library.tap} draws no nwell, so the band of {library.name} is not known")
    box = nwell.bbox().to_dtype(layout.dbu)
    library.band = (round(box.bottom, 6), round(box.top, 6))
    return library.band


def check(library, cell):
    outline = library.macros[cell].outline()
    if abs(outline.left) > 1e-9 or abs(outline.bottom) > 1e-9:
        raise QAError(f"{library.macros[cell].lef}: macro {cell} has its lower left corner at "
                      f"({outline.left:g}, {outline.bottom:g}); the wells check needs ORIGIN 0 0")
    row = library.row
    rows = round(outline.height() / row)
    findings, figures = [], {}
    if rows not in (1, 2) or abs(rows * row - outline.height()) > 1e-6:
        findings.append(f"height {outline.height():.3f} um is not one or two rows of {row:.3f} um")
        summary = "no band to check"
    else:
        low, high = band(library)
        if rows == 2:
            high = 2 * row - low
        heights, gaps = {}, []
        layout = library.layout(cell)
        nwell = _region(layout, cell, library.layer("nwell"))
        for side, x in (("left", outline.left), ("right", outline.right)):
            heights[side], missing = edge(nwell, layout.dbu, x, side, low, high)
            for bottom, top in missing:
                gaps.append(f"nwell missing at the {side} edge (x = {x:.3f}) from y = {bottom:.3f} to {top:.3f} um, "
                            f"inside the band {low:.3f} to {high:.3f} um")
        findings += gaps
        least = min(heights, key=lambda side: (heights[side], side))
        figures = {"left": heights["left"], "right": heights["right"], "least": heights[least], "least_edge": least,
                   "band": (low, high)}
        summary = (f"nwell {heights['left']:.3f} um at the left edge, {heights['right']:.3f} um at the right edge, "
                   f"least {heights[least]:.3f} um, band {low:.3f} to {high:.3f} um")

    # Check the tap cell's ties
    if cell == library.tap:
        tie_summary, tie_findings = ties(library, cell)
        summary += f"; {tie_summary}"
        findings += tie_findings
    return Result(NAME, cell, summary, findings, figures)


def edge(nwell, dbu, x, side, low, high):
    """Longest unbroken nwell run along one side edge, and the parts of the band [low, high] that it misses.

    The edge is read over one database unit inside the cell, so a notch that reaches the edge line by one grid
    step shows, and nwell that only overhangs the edge does not count.
    """
    at = round(x / dbu)
    strip_x = (at, at + 1) if side == "left" else (at - 1, at)
    bound = nwell.bbox()
    if nwell.is_empty():
        runs = []
    else:
        strip = kdb.Region(kdb.Box(strip_x[0], bound.bottom - 1, strip_x[1], bound.top + 1))
        runs = _runs(piece.bbox() for piece in (nwell & strip).merged().each())
    runs = [(bottom * dbu, top * dbu) for bottom, top in runs]

    # Take the longest run that overlaps the band
    overlapping = [run for run in runs if run[1] > low and run[0] < high]
    height = round(max((top - bottom for bottom, top in overlapping), default=0.0), 6)

    # List what the runs leave of the band
    missing, cursor = [], low
    for bottom, top in overlapping:
        if bottom > cursor + 1e-9:
            missing.append((cursor, min(bottom, high)))
        cursor = max(cursor, top)
    if cursor < high - 1e-9:
        missing.append((cursor, high))
    return height, missing


def _runs(boxes):
    """Join touching or overlapping y ranges of boxes into runs, bottom to top."""
    runs = []
    for box in sorted(boxes, key=lambda box: box.bottom):
        if runs and box.bottom <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], box.top)
        else:
            runs.append([box.bottom, box.top])
    return [tuple(run) for run in runs]


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(layout.cell(cell).begin_shapes_rec(index))
    region.merge()
    return region


def ties(library, cell):
    """Each tap of the tap cell: ntap (tap in nsdm) inside nwell on VPWR, ptap (tap in psdm) outside it on VGND."""
    layout = library.layout(cell)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.cell(cell), []))

    def layer(name):
        number, datatype = library.layer(name)
        return extractor.make_layer(layout.layer(number, datatype), name)

    def texts(name):
        number, datatype = library.layer(name)
        return extractor.make_text_layer(layout.layer(number, datatype), name)

    nwell, tap, nsdm, psdm = layer("nwell"), layer("tap"), layer("nsdm"), layer("psdm")
    licon, li1, mcon, met1 = layer("licon1"), layer("li1"), layer("mcon"), layer("met1")
    li1_label, met1_label = texts("li1_label"), texts("met1_label")
    ntap, ptap = tap & nsdm, tap & psdm
    extractor.register(ntap, "ntap")
    extractor.register(ptap, "ptap")

    # Connect the taps to the rails
    for conductor in (ntap, ptap, licon, li1, mcon, met1):
        extractor.connect(conductor)
    for lower, upper in ((ntap, licon), (ptap, licon), (licon, li1), (li1, mcon), (mcon, met1)):
        extractor.connect(lower, upper)
    extractor.connect(li1, li1_label)
    extractor.connect(met1, met1_label)
    extractor.extract_netlist()

    findings = []
    for kind, region, supply, in_nwell in (("ntap", ntap, POWER, True), ("ptap", ptap, GROUND, False)):
        pieces = list(region.each())
        if not pieces:
            findings.append(f"the tap cell has no {kind}")
        for piece in pieces:
            box = piece.bbox()
            place = f"{kind} at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})"
            inside = kdb.Region(piece) - nwell
            if in_nwell and not inside.is_empty():
                findings.append(f"{place} is not inside nwell")
            if not in_nwell and not (kdb.Region(piece) & nwell).is_empty():
                findings.append(f"{place} lies in nwell")
            net = extractor.probe_net(region, kdb.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu))
            name = net.name if net is not None and net.name else None
            if name != supply:
                findings.append(f"{place} connects to {name or 'an unlabelled net'}, not {supply}")
    summary = "ntap in nwell on VPWR, ptap on VGND" if not findings else "taps do not tie both wells"
    return summary, findings


def test_wells(library, item):
    check(library, item).judge()
