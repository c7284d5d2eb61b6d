# QA check cases

from pathlib import Path

import gdstk

from otter_lint import template as templates
from otter_lint.qa.library import Library, read_gds, read_lef, read_sites

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qa"
TEMPLATE = templates.load(ROOT / "library" / "template.toml")
BAND = (1.19, 2.57)


def library(lefs, gds_files=(), tap="case_tap", band=BAND, row=2.38, tech_lef=CASES / "case.tlef",
            drc_deck=CASES / "grid_deck.drc"):
    """A library of the cells of some LEF files and, for the grid and wells checks, their GDS files."""
    lefs = [lefs] if isinstance(lefs, (str, Path)) else list(lefs)
    macros, sites, gds = {}, [], {}
    for lef in lefs:
        macros.update(read_lef(lef))
        sites += read_sites(lef)
    for path in [gds_files] if isinstance(gds_files, (str, Path)) else gds_files:
        layout = read_gds(path, [Path(path).stem])
        gds[Path(path).stem] = layout
    return Library("case", "sky130A", Path(tech_lef), 0.005, sites, macros, gds, tap, TEMPLATE, row, band, Path(drc_deck))


def edit(tmp_path, old, new, source=CASES / "grid_cell.lef", name="case.lef"):
    """A copy of a case with one text changed, which must be found exactly once."""
    text = Path(source).read_text()
    assert text.count(old) == 1, f"expected exactly one {old!r} in {source}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def layer(name):
    number, datatype = getattr(TEMPLATE.layers, name)
    return {"layer": number, "datatype": datatype}


def cell_files(folder, name, width, height, nwell, shapes=(), labels=()):
    """LEF and GDS of one cell: nwell is a list of (x0, y0, x1, y1) in um, shapes of (layer, box), labels of
    (layer, text, x, y)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lef = folder / f"{name}.lef"
    lef.write_text("\n".join([
        "VERSION 5.7 ;", f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;", "  OBS", "    LAYER met1 ;",
        f"      RECT 0.000 -0.240 {width:.3f} 0.240 ;", "  END", f"END {name}", "END LIBRARY", ""]))
    gds_library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = gds_library.new_cell(name)
    for box in nwell:
        cell.add(gdstk.rectangle(box[:2], box[2:], **layer("nwell")))
    for layer_name, box in shapes:
        cell.add(gdstk.rectangle(box[:2], box[2:], **layer(layer_name)))
    for layer_name, text, x, y in labels:
        spec = layer(layer_name)
        cell.add(gdstk.Label(text, (x, y), layer=spec["layer"], texttype=spec["datatype"]))
    gds = folder / f"{name}.gds"
    gds_library.write_gds(gds)
    return lef, gds
