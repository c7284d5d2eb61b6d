# LEF and GDS grid check tests

import math
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from otter_lint import kit
from otter_lint.qa import grid
from otter_lint.qa.library import QAError, read_lef, read_sites

from qa_cases import CASES, ROOT, TEMPLATE, cell_files, edit, layer, library

DECK = CASES / "grid_deck.drc"
NWELL = [(-0.19, 1.19, 1.11, 2.57)]
BOUNDARY = [("prboundary", (0.0, 0.0, 0.92, 2.38))]


def plain_layout(cell):
    """A GDS layout of one cell with a single label on the grid, for the LEF cases."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell(cell).shapes(layout.layer(*TEMPLATE.layers.met1_label)).insert(kdb.Text("A", 0, 0))
    return layout


def findings(lef, item="case_cell"):
    case = library(lef)
    case.gds = {cell: plain_layout(cell) for cell in case.cells}
    result = grid.check(case, item)
    for line in result.lines():
        print(line)
    return result.findings


def test_case_on_the_grid():
    assert findings(CASES / "grid_cell.lef") == []
    assert findings(CASES / "grid_cell.lef", "site case7t") == []


# One value 0.1 nm off the grid, in each kind of coordinate
@pytest.mark.parametrize("old, new, expected", [
    ("SIZE 0.920 BY", "SIZE 0.9201 BY", "SIZE and ORIGIN point (0.9201, 0) um"),
    ("BY 2.380 ;\n  SYMMETRY X", "BY 2.3799 ;\n  SYMMETRY X", "SIZE and ORIGIN point (0, 2.3799) um"),
    ("ORIGIN 0.000 0.000", "ORIGIN 0.0001 0.000", "SIZE and ORIGIN point (-0.0001, 0) um"),
    ("RECT 0.145 0.515 0.315 1.885", "RECT 0.1451 0.515 0.315 1.885", "li1 pin point (0.1451, 0.515) um"),
    ("0.775 1.125 0.605 1.125 ;", "0.775 1.1249 0.605 1.125 ;", "li1 pin point (0.775, 1.1249) um"),
    ("RECT -0.190 1.190 1.110 2.570", "RECT -0.190 1.1901 1.110 2.570", "nwell pin point (-0.19, 1.1901) um"),
    ("RECT 0.000 -0.240 0.920 0.240", "RECT 0.000 -0.2401 0.920 0.240", "met1 obs point (0, -0.2401) um"),
])
def test_value_just_off_the_grid(tmp_path, old, new, expected):
    found = findings(edit(tmp_path, old, new))
    assert found and all("off the 0.005 um grid" in finding for finding in found)
    assert any(finding.startswith(expected) for finding in found), found


def test_value_one_grid_step_away_is_on_the_grid(tmp_path):
    assert findings(edit(tmp_path, "RECT 0.145 0.515 0.315 1.885", "RECT 0.140 0.515 0.315 1.885")) == []


def test_kit_reader_resolution_would_miss_it(tmp_path):
    # KLayout's own 1 nm unit reads 0.4601 as 460 nm, on the grid; the check reads it at 0.001 nm
    found = findings(edit(tmp_path, "SIZE 0.920 BY", "SIZE 0.4601 BY"))
    assert sorted(found) == ["SIZE and ORIGIN point (0.4601, 0) um is off the 0.005 um grid",
                     "SIZE and ORIGIN point (0.4601, 2.38) um is off the 0.005 um grid"]


@pytest.mark.parametrize("size, expected", [
    ("SIZE 0.4601 BY 2.380", "SITE case7t width 0.4601 um is off the 0.005 um grid"),
    ("SIZE 0.460 BY 2.3801", "SITE case7t height 2.3801 um is off the 0.005 um grid"),
])
def test_site_just_off_the_grid(tmp_path, size, expected):
    found = findings(edit(tmp_path, "SIZE 0.460 BY 2.380", size), "site case7t")
    assert len(found) == 1 and found[0].startswith(expected)
    assert "case.lef:8" in found[0]


# Site definitions and references
def test_macro_site_references_are_not_sites(tmp_path):
    path = edit(tmp_path, "  SITE case7t ;\n", "  SITE case7t 0.000 0.000 N ;\n")
    assert [(site.name, str(site.width), str(site.height)) for site in read_sites(path)] == [("case7t", "0.460", "2.380")]
    assert [site.name for site in read_sites(CASES / "grid_cell.lef")] == ["case7t"]


def test_site_opening_with_another_keyword_is_read(tmp_path):
    path = edit(tmp_path, "SITE case7t\n  CLASS CORE ;", "SITE case7t\n  PROPERTY note 1 ;\n  CLASS CORE ;")
    assert [site.line for site in read_sites(path)] == [9]


# Garbled and missing input
def test_garbled_site_size_fails(tmp_path):
    path = edit(tmp_path, "SIZE 0.460 BY 2.380 ;", "SIZE 0.460 BY two ;")
    with pytest.raises(QAError, match=r"case.lef:8: cannot parse the SIZE of SITE case7t") as caught:
        read_sites(path)
    print(f"refused as expected: {caught.value}")


def test_site_without_size_fails(tmp_path):
    with pytest.raises(QAError, match="SITE case7t has 0 SIZE statements"):
        read_sites(edit(tmp_path, "  SIZE 0.460 BY 2.380 ;\n", ""))


def test_site_without_end_fails(tmp_path):
    with pytest.raises(QAError, match="SITE case7t has no END case7t"):
        read_sites(edit(tmp_path, "END case7t\n", ""))


def test_garbled_lef_fails(tmp_path):
    path = edit(tmp_path, "RECT 0.145 0.515 0.315 1.885 ;", "RECT 0.145 0.515 ;")
    with pytest.raises(QAError, match=r"LEF .*case.lef cannot be read") as caught:
        read_lef(path)
    print(f"refused as expected: {caught.value}")


def test_macro_without_size_fails(tmp_path):
    path = edit(tmp_path, "  SIZE 0.920 BY 2.380 ;\n", "")
    with pytest.raises(QAError, match="macro case_cell has no SIZE"):
        grid.check(library(path), "case_cell")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(QAError, match=r"LEF .*none.lef does not exist"):
        read_lef(tmp_path / "none.lef")
    with pytest.raises(QAError, match=r"LEF .*none.lef does not exist"):
        read_sites(tmp_path / "none.lef")


def test_lef_without_the_macro_fails():
    with pytest.raises(QAError, match=r"grid_cell.lef holds no MACRO otter_ncl__th22_1"):
        read_lef(CASES / "grid_cell.lef", ["otter_ncl__th22_1"])


def test_lef_with_no_macro_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(QAError, match="holds no MACRO"):
        read_lef(path)


# GDS shapes and texts that the deck leaves alone
def gds_result(tmp_path, shapes=(), labels=(), **options):
    lef, gds = cell_files(tmp_path, "case_cell", 0.92, 2.38, NWELL, BOUNDARY + list(shapes), labels)
    result = grid.check(library(lef, gds, **options), "case_cell")
    for line in result.lines():
        print(line)
    return result


@pytest.mark.parametrize("shapes, labels, expected", [
    ([("met1_pin", (0.1, 0.5, 0.341, 0.8))], [], ["GDS met1_pin 68/16 shape vertex (0.341, 0.5) um is off the 0.005 um grid",
                                                 "GDS met1_pin 68/16 shape vertex (0.341, 0.8) um is off the 0.005 um grid"]),
    ([], [("met1_label", "A", 0.171, 0.6)], ['GDS met1_label 68/5 text "A" origin (0.171, 0.6) um is off the 0.005 um grid']),
    ([], [("met1", "B", 0.17, 0.599)], ['GDS met1 68/20 text "B" origin (0.17, 0.599) um is off the 0.005 um grid']),
], ids=["pin vertex", "label", "text on a drawn layer"])
def test_gds_point_one_nm_off_the_grid(tmp_path, shapes, labels, expected):
    result = gds_result(tmp_path, shapes, labels)
    assert result.findings == expected
    assert result.figures["gds_findings"] == len(expected)


def test_gds_points_on_the_grid(tmp_path):
    result = gds_result(tmp_path, [("met1_pin", (0.1, 0.5, 0.34, 0.8))], [("met1_label", "A", 0.17, 0.6)])
    assert result.findings == []
    assert result.figures == {"values": 16, "gds_values": 16, "gds_texts": 1, "gds_findings": 0}
    assert result.summary == "LEF 16 coordinates, GDS 16 coordinates and 1 text, 0 points off the 0.005 um grid"


def test_drawn_vertex_is_left_to_the_deck(tmp_path):
    # The deck's m1.ongrid flags this vertex (x.1b); a second report here would count one error twice
    result = gds_result(tmp_path, [("met1", (0.1, 0.5, 0.341, 0.8))])
    assert result.findings == [] and result.figures["gds_values"] == 8


def test_instance_placed_off_the_grid(tmp_path):
    lef, gds = cell_files(tmp_path, "case_cell", 0.92, 2.38, [])
    cells = gdstk.Library(unit=1e-6, precision=1e-9)
    pin = cells.new_cell("case_pin")
    pin.add(gdstk.rectangle((0, 0), (0.17, 0.17), **layer("met1_pin")))
    cells.new_cell("case_cell").add(gdstk.Reference(pin, (0.401, 0.5), rotation=math.pi / 2))
    cells.write_gds(gds)
    found = grid.check(library(lef, gds), "case_cell").findings
    print("\n".join(found))
    assert len(found) == 4 and found[0] == "GDS met1_pin 68/16 shape vertex (0.231, 0.5) um is off the 0.005 um grid"


def test_kit_deck_holds_drawn_layers_alone():
    layers = grid.read_deck(kit.drc_deck(TEMPLATE))
    print(f"the kit's deck holds {len(layers)} layers to the grid")
    assert {TEMPLATE.layers.met1, TEMPLATE.layers.diff, TEMPLATE.layers.tap, TEMPLATE.layers.nwell} <= set(layers)
    assert not {TEMPLATE.layers.met1_pin, TEMPLATE.layers.met1_label, TEMPLATE.layers.prboundary} & set(layers)


# Decks that cannot be read
def refused(tmp_path, message, **options):
    with pytest.raises(QAError, match=message) as caught:
        gds_result(tmp_path, **options)
    print(f"refused as expected: {caught.value}")


def test_unreadable_deck_fails(tmp_path):
    refused(tmp_path, r"DRC deck .*none.drc cannot be read", drc_deck=tmp_path / "none.drc")
    refused(tmp_path, r"DRC deck .* cannot be read", drc_deck=tmp_path)


def test_deck_without_a_layer_fails(tmp_path):
    deck = tmp_path / "case.drc"
    deck.write_text("".join(line for line in DECK.read_text().splitlines(True) if ".ongrid(" not in line))
    refused(tmp_path, "the OFFGRID section holds no layer to the grid", drc_deck=deck)
    refused(tmp_path, "has no OFFGRID section", drc_deck=edit(tmp_path, "if OFFGRID\n", "if FEOL\n", deck, "other.drc"))


@pytest.mark.parametrize("old, new, message", [
    ("m1 = polygons(m1_wildcard)", "m1 = polygons(68)", r"case.drc:15: cannot resolve m1 = polygons\(68\)"),
    ('m1_wildcard = "68/20"', 'm1_wildcard = "68/*"', r"cannot resolve m1 = polygons\(m1_wildcard\)"),
    ("m1 = polygons(m1_wildcard)\n", "", "m1 is held to the grid but bound to no layer above"),
    ("li.ongrid(0.005).output", "li.sized(0.1).ongrid(0.005).output", "cannot read the grid check"),
    ("m1.ongrid(0.005)", "m1.ongrid(0.001)", "the deck holds m1 to 0.001 um"),
])
def test_deck_statement_that_cannot_be_read_fails(tmp_path, old, new, message):
    refused(tmp_path, message, drc_deck=edit(tmp_path, old, new, DECK, "case.drc"))


# GDS that cannot be checked
def test_cell_missing_from_the_gds_fails():
    case = library(CASES / "grid_cell.lef")
    with pytest.raises(QAError, match="no GDS holds cell case_cell"):
        grid.check(case, "case_cell")
    case.gds["case_cell"] = plain_layout("other_cell")
    with pytest.raises(QAError, match="holds no cell case_cell"):
        grid.check(case, "case_cell")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "case_cell.gds"
    path.write_bytes(b"not a GDS stream\n" * 8)
    with pytest.raises(QAError, match=r"GDS .*case_cell.gds cannot be read"):
        library(CASES / "grid_cell.lef", path)


def test_gds_unit_off_the_grid_fails(tmp_path):
    lef, gds = cell_files(tmp_path, "case_cell", 0.92, 2.38, NWELL, BOUNDARY)
    case = library(lef, gds)
    case.gds["case_cell"].dbu = 0.002
    with pytest.raises(QAError, match="the grid 0.005 um is no whole number of the database unit 0.002 um"):
        grid.check(case, "case_cell")


def test_gds_with_nothing_to_check_fails(tmp_path):
    lef, gds = cell_files(tmp_path, "case_cell", 0.92, 2.38, NWELL)
    with pytest.raises(QAError, match="nothing is left to check"):
        grid.check(library(lef, gds), "case_cell")


# Committed views
@pytest.mark.parametrize("lef", sorted((ROOT / "views" / "lef").glob("otter_ncl__*.lef")), ids=lambda path: path.stem)
def test_committed_view_on_the_grid(lef):
    assert findings(lef, Path(lef).stem) == []


def test_committed_sites_on_the_grid():
    case = library(CASES / "grid_cell.lef")
    case.sites = read_sites(ROOT / "views" / "lef" / "otter_ncl_sites.lef")
    assert [site.name for site in case.sites] == ["otter7t", "otter7t2"]
    for item in ("site otter7t", "site otter7t2"):
        result = grid.check(case, item)
        print(next(result.lines()))
        assert result.findings == []
