# Layout generator tests

import shutil
from pathlib import Path

import gdstk
import pytest

from otter_lint import template
from otter_lint.layout import build, lef, placer, router
from otter_lint.layout.rules import load_rules
from otter_lint.layout.schematic import SchematicError, read

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "library"
TH22 = LIBRARY / "cells" / "th22"


@pytest.fixture(scope="module")
def rules():
    """The committed template's tracks and the kit's rules."""
    return load_rules(template.load(LIBRARY / "template.toml"))


@pytest.fixture
def library(tmp_path):
    """A copy of the library with the TH22 and TAP cells only."""
    copy = tmp_path / "library"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(LIBRARY / "template.toml", copy / "template.toml")
    for family in ("th22", "tap"):
        shutil.copytree(LIBRARY / "cells" / family, copy / "cells" / family)
    return copy


def recipe_text(library):
    return (library / "cells" / "th22" / "otter_ncl__th22_1.toml").read_text()


def write_recipe(library, text):
    (library / "cells" / "th22" / "otter_ncl__th22_1.toml").write_text(text)


def test_th22_builds(library, tmp_path):
    print("building otter_ncl__th22_1")
    gds, lef_path = build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    text = lef_path.read_text()
    assert gds.stat().st_size > 0
    assert "SITE otter7t ;" in text and "SIZE 3.680 BY 2.380 ;" in text
    for port in ("A", "B", "X", "VPWR", "VGND", "VPB", "VNB"):
        assert f"PIN {port}\n" in text
    assert "OBS" in text


def test_build_is_repeatable(library, tmp_path):
    print("building the tap cell twice")
    first = build.build_cell("otter_ncl__tap_1", library, tmp_path / "one")
    second = build.build_cell("otter_ncl__tap_1", library, tmp_path / "two")
    assert first[0].read_bytes() == second[0].read_bytes()
    assert first[1].read_text() == second[1].read_text()


def test_unknown_device_names_cell_and_device(library, tmp_path):
    write_recipe(library, recipe_text(library).replace('"MNSB"', '"MNSQ"'))
    with pytest.raises(placer.PlaceError, match=r"otter_ncl__th22_1: recipe names device MNSQ"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_failed_rebuild_leaves_no_views(library, tmp_path):
    print("building TH22, then rebuilding it from a recipe that names device MNSQ")
    gds, lef_path = build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    assert gds.is_file() and lef_path.is_file()
    write_recipe(library, recipe_text(library).replace('"MNSB"', '"MNSQ"'))
    with pytest.raises(placer.PlaceError, match=r"otter_ncl__th22_1: recipe names device MNSQ"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    assert not gds.exists() and not lef_path.exists()


def test_unknown_net_names_cell_and_net(library, tmp_path):
    schematic = library / "cells" / "th22" / "otter_ncl__th22_1.spice"
    schematic.write_text(schematic.read_text().replace("MNHA h1 A VGND", "MNHA h1 Q VGND"))
    with pytest.raises(placer.PlaceError, match=r"otter_ncl__th22_1: column \d joins gates Q \(MNHA\) and A"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unroutable_net_writes_nothing(library, tmp_path, monkeypatch):
    print("routing TH22 with one negotiation round, which leaves nets clashing")
    monkeypatch.setattr(router, "ROUNDS", 1)
    with pytest.raises(router.RouteError, match=r"otter_ncl__th22_1: net \w+ can't be routed"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    assert not list(tmp_path.glob("out/**/*.gds"))


def test_walled_in_net_is_named(library, tmp_path, monkeypatch):
    print("refusing every grid piece to net xb")
    usable = router.Grid.usable
    monkeypatch.setattr(router.Grid, "usable", lambda grid, key, net, owner: net != "xb" and usable(grid, key, net, owner))
    with pytest.raises(router.RouteError, match=r"otter_ncl__th22_1: net xb can't be routed: one of its pieces is walled in"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_rows_of_unequal_length(library, tmp_path):
    write_recipe(library, recipe_text(library).replace('"MNO"]', '"MNO", "-"]'))
    with pytest.raises(placer.PlaceError, match="rows differ in length"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")


def test_device_left_out(library, tmp_path):
    text = recipe_text(library).replace('"MNHB", ', '"-", ').replace('"MPHB", ', '"-", ')
    write_recipe(library, text)
    with pytest.raises(placer.PlaceError, match="places no column for MNHB, MPHB"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")


def test_devices_that_do_not_abut(library, tmp_path):
    write_recipe(library, recipe_text(library).replace('"MNHA", "MNHX"', '"MNHX", "MNHA"'))
    with pytest.raises(placer.PlaceError, match="shares no node"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")


def test_missing_and_garbled_recipe(library, tmp_path):
    (library / "cells" / "th22" / "otter_ncl__th22_1.toml").write_text("cell = [")
    with pytest.raises(placer.PlaceError, match="is not TOML"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    with pytest.raises(build.BuildError, match="no recipe"):
        build.build_cell("otter_ncl__th99_1", library, tmp_path / "out")


def test_schematic_errors(tmp_path):
    with pytest.raises(SchematicError, match="no schematic"):
        read(tmp_path / "none.spice", "otter_ncl__th22_1")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt otter_ncl__th22_1 A X\nMN1 X A 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36\n.ends\n")
    with pytest.raises(SchematicError, match="MN1 has no w or l"):
        read(bad, "otter_ncl__th22_1")
    with pytest.raises(SchematicError, match="has no .subckt otter_ncl__th23_1"):
        read(TH22 / "otter_ncl__th22_1.spice", "otter_ncl__th23_1")


def test_check_finds_a_notch_and_a_short_gap(rules):
    print("checking li1 pieces 0.16 apart, just inside the 0.17 spacing")
    close = [("li1", (0, 0, 170, 500), "a"), ("li1", (330, 0, 500, 500), "b")]
    assert any("li1 spacing" in problem for problem in build.check(close, rules))
    apart = [("li1", (0, 0, 170, 500), "a"), ("li1", (340, 0, 510, 500), "b")]
    assert build.check(apart, rules) == []
    thin = [("met1", (0, 0, 135, 1000), "a")]
    assert any("met1 width" in problem for problem in build.check(thin, rules))
    small = [("li1", (0, 0, 170, 320), "a")]
    assert any("li1 area" in problem for problem in build.check(small, rules))


def test_check_finds_an_off_grid_vertex(rules):
    assert any("off the 5 nm grid" in problem for problem in build.check([("met1", (0, 0, 502, 1000), "a")], rules))
    assert build.check([("met1", (0, 0, 505, 1000), "a")], rules) == []


def test_bridge_fills_on_the_grid(rules):
    shapes = [("met1", (0, 0, 140, 600), "a"), ("met1", (203, 300, 343, 900), "a")]
    assert all(value % 5 == 0 for _, rect, _ in router.bridge(shapes, rules) for value in rect)


def test_bridge_fills_a_notch_of_one_net(rules):
    shapes = [("li1", (0, 0, 170, 600), "a"), ("li1", (230, 0, 400, 600), "a"), ("li1", (0, 0, 400, 170), "a")]
    assert build.check(shapes, rules)
    shapes += router.bridge(shapes, rules)
    assert build.check(shapes, rules) == []


def test_bridge_leaves_a_gap_beside_another_net(rules):
    shapes = [("li1", (0, 0, 170, 600), "a"), ("li1", (230, 0, 400, 600), "a"), ("li1", (0, 0, 400, 170), "a"),
              ("li1", (100, 700, 300, 900), "b")]
    assert router.bridge(shapes, rules) == []


def test_gap_in_both_orders():
    a, b = (0, 0, 100, 100), (130, 140, 200, 200)
    assert router.gap(a, b) == router.gap(b, a) == pytest.approx(50.0)
    assert router.gap(a, (50, 50, 150, 150)) < 0


def test_break_in_one_row(library, rules):
    print("placing the four-network TH34w2 with a diffusion break in the nfet row only")
    t = template.load(LIBRARY / "template.toml")
    cell = "otter_ncl__th34w2_1"
    schematic = read(ROOT / "tests" / "cases" / f"{cell}.four_networks.spice", cell)
    recipe = placer.read_recipe(ROOT / "tests" / "cases" / f"{cell}.unrouted.toml", cell)
    placement = placer.place(t, rules, schematic, recipe)
    islands = sorted(rect for layer, rect, _ in placement.shapes if layer == "diff")
    nfet_islands = [rect for rect in islands if rect[3] < 1000]
    pfet_islands = [rect for rect in islands if rect[1] > 1000]
    assert len(nfet_islands) == 2 and len(pfet_islands) == 1
    gap = nfet_islands[1][0] - nfet_islands[0][2]
    assert gap >= 270
    print(f"nfet islands {gap} nm apart")


def test_break_beside_a_device_is_refused(library, tmp_path):
    write_recipe(library, recipe_text(library).replace('"MNO"]', '"|", "MNO"]').replace('"MPO"]', '"MPO", "-"]'))
    with pytest.raises(placer.PlaceError, match="a diffusion break in one row needs a break or an empty column"):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")


def test_lef_rectangles_cover_the_same_area():
    print("merging three overlapping li1 rectangles of one pin")
    shapes = [("li1", (0, 0, 170, 500)), ("li1", (0, 330, 400, 500)), ("li1", (230, 0, 400, 500)), ("met1", (0, 0, 140, 140))]
    merged = build._merged(shapes)
    area = sum((rect[2] - rect[0]) * (rect[3] - rect[1]) for layer, rect in merged if layer == "li1")
    assert area == 170 * 500 + 60 * 170 + 170 * 500
    assert ("met1", (0, 0, 140, 140)) in merged


def test_schematic_without_recipe_must_be_pending(library, tmp_path, monkeypatch, capsys):
    print("a th34w2 schematic with no recipe, first unlisted, then listed")
    shutil.copytree(LIBRARY / "cells" / "th34w2", library / "cells" / "th34w2")
    for recipe in (library / "cells" / "th34w2").glob("*.toml"):
        recipe.unlink()
    monkeypatch.chdir(tmp_path)
    args = type("Args", (), {"library": str(library), "out": str(tmp_path / "out"), "cells": []})
    assert build.main(args) == 1
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("spec:cell:th34w2 not routed\n")
    assert build.main(args) == 0
    assert "otter_ncl__th34w2_1: not built" in capsys.readouterr().out


def test_no_recipe_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    args = type("Args", (), {"library": str(tmp_path), "out": str(tmp_path / "out"), "cells": []})
    assert build.main(args) == 1


def test_site_lef(tmp_path):
    t = template.load(LIBRARY / "template.toml")
    text = lef.site(t)
    assert text.splitlines()[0].endswith("written by otter_lint.layout.lef")
    assert "SITE otter7t\n" in text and "SIZE 0.460 BY 2.380 ;" in text and "SYMMETRY Y ;" in text
    assert "SITE otter7t2\n" in text and "SIZE 0.460 BY 4.760 ;" in text


# Two-row cells

TH34W2 = "otter_ncl__th34w2_1"


@pytest.fixture
def double(tmp_path):
    """A copy of the library with the two-row TH34w2 only."""
    copy = tmp_path / "library"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(LIBRARY / "template.toml", copy / "template.toml")
    shutil.copytree(LIBRARY / "cells" / "th34w2", copy / "cells" / "th34w2")
    return copy


def double_recipe(library):
    return library / "cells" / "th34w2" / f"{TH34W2}.toml"


def bcd_next_to_xb(library):
    """Put back the schematic whose pull-up part next to xb is A'X' + B'C'D', for cases drawn on its nets."""
    shutil.copy(ROOT / "tests" / "cases" / f"{TH34W2}.bcd_next_to_xb.spice", library / "cells" / "th34w2" / f"{TH34W2}.spice")


def place_double(library, rules):
    t = template.load(library / "template.toml")
    schematic = read(library / "cells" / "th34w2" / f"{TH34W2}.spice", TH34W2)
    return t, placer.place(t, rules, schematic, placer.read_recipe(double_recipe(library), TH34W2))


def test_two_row_placement(double, rules):
    print("placing TH34w2 on two rows")
    t, placement = place_double(double, rules)
    assert placement.halves == 2 and placement.height == 4760 and placement.site == "otter7t2"
    assert placement.sites <= t.double.max_sites
    diffusion = sorted({(rect[1], rect[3]) for layer, rect, _ in placement.shapes if layer == "diff"})
    print(f"diffusion rows {diffusion}")
    assert diffusion == [(235, 595), (1785, 2145), (2615, 2975), (4165, 4525)]
    rails = sorted((rect[1] + rect[3]) // 2 for layer, rect, net in placement.shapes if layer == "met1" and net in ("VGND", "VPWR"))
    assert rails == [0, 2380, 4760]
    wells = [rect for layer, rect, _ in placement.shapes if layer == "nwell"]
    assert len(wells) == 1 and (wells[0][1], wells[0][3]) == (1190, 3570)


def test_gate_columns_run_through_both_halves(double, rules):
    _, placement = place_double(double, rules)
    joined = sorted(rect for layer, rect, _ in placement.shapes if layer == "poly" and rect[1] < 2380 < rect[3])
    print(f"{len(joined)} poly lines cross the middle rail, {len(placement.joins)} pad pairs joined")
    assert len(joined) == len(placement.joins) == 5
    assert all(rect[1] == 2275 and rect[3] == 2485 for rect in joined)


def test_node_at_both_ends_of_a_row_is_contacted(double, rules):
    print("an upper nfet row that begins and ends on n3, which its two devices reach from opposite ends")
    shutil.copy(ROOT / "tests" / "cases" / f"{TH34W2}.cycle.toml", double_recipe(double))
    bcd_next_to_xb(double)
    _, placement = place_double(double, rules)
    for row, net, inner in (("n", "n3", "n4"), ("p", "pb", "pc")):
        ends = [contact for contact in placement.contacts if contact.half == 1 and contact.row == row and contact.net == net]
        assert len(ends) == 2 and all(contact.contacted for contact in ends)
        between = [contact for contact in placement.contacts if contact.half == 1 and contact.row == row and contact.net == inner]
        assert between and not any(contact.contacted for contact in between)


def test_only_li1_crosses_the_middle_rail(double, rules):
    _, placement = place_double(double, rules)
    grid = router.Grid(placement, rules)
    assert grid.levels == 10 and grid.li1_y[4] < 2380 < grid.li1_y[5]
    assert all(("li1v", i, 4) in grid.items for i in grid.columns)
    assert not any(("met1v", i, 4) in grid.items for i in grid.columns)


def test_poly_line_without_its_two_pads_is_refused(double, rules):
    print("joining a pad pair of which one pad is not drawn")
    _, placement = place_double(double, rules)
    first, second = placement.joins[0]
    placement.joins[0] = (first, (second[0] + 5, second[1], second[2] + 5, second[3]))
    with pytest.raises(router.RouteError, match=r"otter_ncl__th34w2_1: a poly line through both halves has 1 pads, not 2"):
        router.Grid(placement, rules)


def test_two_row_cell_builds_and_crosses_the_rail(double, tmp_path):
    print("building TH34w2 on two rows")
    gds, lef_path = build.build_cell(TH34W2, double, tmp_path / "out")
    text = lef_path.read_text()
    assert "SITE otter7t2 ;" in text and "SIZE 4.140 BY 4.760 ;" in text and "SYMMETRY X Y ;" in text
    vgnd = text[text.index("PIN VGND"):text.index("END VGND")]
    assert "RECT 0.000 -0.240 4.140 0.240 ;" in vgnd and "RECT 0.000 4.520 4.140 5.000 ;" in vgnd
    vpwr = text[text.index("PIN VPWR"):text.index("END VPWR")]
    assert "RECT 0.000 2.140 4.140 2.620 ;" in vpwr
    vpb = text[text.index("PIN VPB"):text.index("END VPB")]
    assert "RECT -0.190 1.190 4.330 3.570 ;" in vpb

    # Find xb on li1 under the VPWR rail
    cell = gdstk.read_gds(gds).cells[0]
    t = template.load(double / "template.toml")
    li1 = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == t.layers.li1]
    crossing = [box for box in li1 if box[0][1] <= 1.95 and box[1][1] >= 2.81]
    print(f"{len(crossing)} li1 piece(s) cross the middle rail")
    assert crossing
    met1 = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == t.layers.met1]
    assert not [box for box in met1 if 2.14 < box[0][1] < 2.62 and box[1][0] - box[0][0] < 4.0]


def test_two_row_order_without_a_crossing_writes_nothing(double, tmp_path):
    print("routing TH34w2 with A'X' + B'C'D' next to xb and no space column, where xb has no column to cross the rail")
    bcd_next_to_xb(double)
    shutil.copy(ROOT / "tests" / "cases" / f"{TH34W2}.bcd_next_to_xb.toml", double_recipe(double))
    text = double_recipe(double).read_text()
    assert text.count('"-", ') == 4
    double_recipe(double).write_text(text.replace('"-", ', ""))
    with pytest.raises(router.RouteError, match=r"otter_ncl__th34w2_1: net xb can't be routed"):
        build.build_cell(TH34W2, double, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_two_row_cell_one_site_past_the_widest(double, tmp_path):
    text = double_recipe(double).read_text()
    widest = template.load(double / "template.toml").double.max_sites
    spaces = int(widest) - 9 + 1
    text = text.replace('"MNO"]', '"MNO"' + ', "-"' * spaces + "]").replace('"MPO"]', '"MPO"' + ', "-"' * spaces + "]")
    double_recipe(double).write_text(text)
    with pytest.raises(placer.PlaceError, match=rf"13 sites wide, past the widest two-row cell of {widest:g} sites"):
        build.build_cell(TH34W2, double, tmp_path / "out")


def test_two_row_recipe_errors(double, tmp_path):
    path = double_recipe(double)
    text = path.read_text()
    path.write_text(text[:text.index("[upper]")])
    with pytest.raises(placer.PlaceError, match=r"gives a site, so it needs tables \[lower\] and \[upper\]"):
        build.build_cell(TH34W2, double, tmp_path / "out")
    path.write_text(text.replace("[upper]\n", "[upper]\nrows = 2\n"))
    with pytest.raises(placer.PlaceError, match=r"\[upper\] has unknown keys \['rows'\]"):
        build.build_cell(TH34W2, double, tmp_path / "out")
    path.write_text(text.replace('site = "otter7t2"', 'site = "otter7t"'))
    with pytest.raises(placer.PlaceError, match=r"site otter7t is one row high, so it takes no \[lower\] and \[upper\]"):
        build.build_cell(TH34W2, double, tmp_path / "out")
    path.write_text(text.replace('site = "otter7t2"', 'site = "nosite"'))
    with pytest.raises(placer.PlaceError, match="recipe site 'nosite' is neither otter7t nor otter7t2"):
        build.build_cell(TH34W2, double, tmp_path / "out")
    path.write_text(text.replace('"MNPD", "-"]', '"MNPD", "MNPD"]').replace('"MPSD", "-"]', '"MPSD", "MPSD"]'))
    with pytest.raises(placer.PlaceError, match="places a device twice"):
        build.build_cell(TH34W2, double, tmp_path / "out")
    assert not (tmp_path / "out").exists()


# Gate lengths

def schematic_text(library):
    return (library / "cells" / "th22" / "otter_ncl__th22_1.spice").read_text()


def write_schematic(library, text):
    (library / "cells" / "th22" / "otter_ncl__th22_1.spice").write_text(text)


def test_gate_drawn_at_each_device_length(library, rules):
    print("placing TH22 with MNSA at L 0.17 um under MPRA at L 0.15 um")
    t = template.load(library / "template.toml")
    schematic = read(library / "cells" / "th22" / "otter_ncl__th22_1.spice", "otter_ncl__th22_1")
    recipe = placer.read_recipe(library / "cells" / "th22" / "otter_ncl__th22_1.toml", "otter_ncl__th22_1")
    placement = placer.place(t, rules, schematic, recipe)
    column = next(column for column in placement.columns if column.nfet and column.nfet.name == "MNSA")
    assert column.pfet.name == "MPRA"
    x = rules.column_pitch * column.i
    lines = sorted(rect for layer, rect, _ in placement.shapes if layer == "poly" and rect[0] < x < rect[2]
                   and rect[3] - rect[1] > 400)
    widths = [rect[2] - rect[0] for rect in lines]
    print(f"poly widths in the column: {widths} nm")
    assert widths == [170, 150]
    assert lines[0][3] == lines[1][1], "the two pieces must meet under the poly pad"


@pytest.mark.parametrize("size, message", [
    ("w=0.36 l=0.18", "MNSA has L 0.18 um; the gate pitch draws 0.15 to 0.17 um"),
    ("w=0.36 l=0.14", "MNSA has L 0.14 um; the gate pitch draws 0.15 to 0.17 um"),
    ("w=0.36 l=0.165", "MNSA has L 0.165 um, which is not a whole 0.01 um"),
    ("w=0.42 l=0.17", "MNSA is 0.42 um wide; the row draws 0.36 um devices only"),
])
def test_gate_size_past_what_the_row_draws(library, tmp_path, size, message):
    text = schematic_text(library)
    line = next(line for line in text.splitlines() if line.startswith("MNSA "))
    write_schematic(library, text.replace(line, line.replace("w=0.36 l=0.17", size)))
    with pytest.raises(placer.PlaceError, match=message):
        build.build_cell("otter_ncl__th22_1", library, tmp_path / "out")
    print(f"refused as expected: {size}")
