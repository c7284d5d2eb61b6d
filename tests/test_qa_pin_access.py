# Pin access check tests

import os
from decimal import Decimal
from pathlib import Path

import pytest

from otter_lint.qa import pin_access
from otter_lint.qa.library import QAError

from qa_cases import CASES, ROOT, edit, library

CELL = CASES / "access_cell.lef"
TECH = CASES / "case.tlef"
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef",
                "sky130_fd_sc_hd__nom.tlef")
TH22 = ROOT / "views" / "lef" / "otter_ncl__th22_1.lef"

# Pin A of otter_ncl__th22_1 moved along x alone (R24), by case file and move in um
MOVED = {"otter_ncl__th22_1.a_right_0.05.lef": "0.05", "otter_ncl__th22_1.a_right_0.115.lef": "0.115",
         "otter_ncl__th22_1.a_left_0.115.lef": "-0.115"}


def result(lef=CELL, tech_lef=TECH, cell="case_cell", template=False):
    pin_access.READ.clear()
    found = pin_access.check(library(lef, tech_lef=tech_lef), cell, template=template)
    for line in found.lines():
        print(line)
    return found


def change(tmp_path, *edits, source=CELL):
    """The case with some texts changed in turn."""
    for n, (old, new) in enumerate(edits):
        source = edit(tmp_path, old, new, source, f"case{n}.lef")
    return source


def cell(tmp_path, pins, obs=()):
    """A cell 1.84 by 2.38 um with its rails, signal pins {name: [(layer, box)]} and obstructions [(layer, box)]."""
    lines = ["VERSION 5.7 ;", "MACRO case_cell", "  CLASS CORE ;", "  ORIGIN 0 0 ;", "  SIZE 1.840 BY 2.380 ;"]
    for name, shapes in pins.items():
        lines += [f"  PIN {name}", "    USE SIGNAL ;", "    PORT"]
        for layer, box in shapes:
            lines += [f"      LAYER {layer} ;", "        RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"]
        lines += ["    END", f"  END {name}"]
    for name, use, y in (("VGND", "GROUND", 0), ("VPWR", "POWER", 2.38)):
        lines += [f"  PIN {name}", f"    USE {use} ;", "    PORT", "      LAYER met1 ;",
                  f"        RECT 0.000 {y - 0.24:.3f} 1.840 {y + 0.24:.3f} ;", "    END", f"  END {name}"]
    if obs:
        lines.append("  OBS")
        for layer, box in obs:
            lines += [f"    LAYER {layer} ;", "      RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"]
        lines.append("  END")
    lines += ["END case_cell", "END LIBRARY", ""]
    path = tmp_path / f"cell{len(list(tmp_path.glob('cell*.lef')))}.lef"
    path.write_text("\n".join(lines))
    return path


def moved(dx):
    """The committed TH22 LEF with every li1 shape of pin A moved dx um along x."""
    lines, pin, layer = [], None, None
    for line in TH22.read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and pin == "A" and layer == "li1":
            box = [Decimal(value) for value in words[1:5]]
            box = [box[0] + Decimal(dx), box[1], box[2] + Decimal(dx), box[3]]
            line = line[:line.index("RECT")] + "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"
        lines.append(line)
    return lines


# The case, worked out from its geometry
def test_case_passes_with_its_counts():
    found = result()
    assert found.findings == []
    assert found.figures["points"] == {"A": 201, "B": 34}
    assert (found.figures["on_track"], found.figures["half_track"], found.figures["off_track"]) == \
        ({"A": 3, "B": 0}, {"A": 0, "B": 1}, {"A": 198, "B": 33})
    assert found.summary == "points on/half/off the li1 tracks A 3/0/198, B 0/1/33, least 34 on B"


def test_points_by_hand():
    # A's via li1 overlaps its 0.605 to 0.775 li1 from x 0.525 to 0.855 on the met1 tracks 0.85, 1.19 and 1.53.
    # B reaches only the track 1.19; its via li1 overlaps it from 1.215, and its met1 landing (0.145 um each
    # side) keeps 0.14 um from the obstruction at 1.665 up to x = 1.38, the one half-track in the span.
    pin_access.READ.clear()
    found = pin_access.access(library(CELL, tech_lef=TECH), "case_cell")
    assert found["A"].tracks == {y: [(525000, 855000)] for y in (850000, 1190000, 1530000)}
    assert found["B"].tracks == {1190000: [(1215000, 1380000)]}
    assert pin_access.describe(found["B"]) == "y 1.19: x 1.215 to 1.38"


# li1 spacing: one point left at x = 1.38, and a neighbour 1 nm past the spacing on either side
@pytest.mark.parametrize("left, right, points", [
    (1.125, 1.635, 1), (1.126, 1.635, 0), (1.125, 1.634, 0), (1.124, 1.636, 1),
])
def test_via_at_the_li1_spacing(tmp_path, left, right, points):
    found = result(cell(tmp_path, {"B": [("li1", (1.295, 1.105, 1.465, 1.275))]},
                        [("li1", (left - 0.17, 0.9, left, 1.5)), ("li1", (right, 0.9, right + 0.17, 1.5))]))
    assert found.figures["points"]["B"] == points
    assert bool(found.findings) == (points == 0)


def test_narrow_pin_reached_by_the_via_li1(tmp_path):
    # A pin 0.14 um wide, narrower than the cut, with a neighbour at li1 spacing on one side
    pin = {"B": [("li1", (1.310, 1.105, 1.450, 1.275))]}
    found = result(cell(tmp_path, pin, [("li1", (1.620, 0.9, 1.790, 1.5))]))
    assert found.findings == [] and found.figures["points"]["B"] > 0

    # Neighbours at li1 spacing on both sides leave no via whose li1 overlaps the pin
    found = result(cell(tmp_path, pin, [("li1", (0.970, 0.9, 1.140, 1.5)), ("li1", (1.620, 0.9, 1.790, 1.5))]))
    assert found.figures["points"]["B"] == 0
    assert found.findings[0].startswith("pin B has no access point: of ")
    assert "come too near other li1" in found.findings[0]


# met1 spacing: only the track 1.19 reaches the pin, and a via 1 nm below it would clear the obstruction
@pytest.mark.parametrize("bottom, points", [(1.444, 0), (1.445, 67)])
def test_via_off_the_met1_track_is_no_point(tmp_path, bottom, points):
    found = result(cell(tmp_path, {"B": [("li1", (1.295, 1.105, 1.465, 1.275))]},
                        [("met1", (0.5, bottom, 1.8, bottom + 0.2))]))
    assert found.figures["points"]["B"] == points


def test_landing_near_another_pin_fails(tmp_path):
    # The obstruction beside B becomes pin C's met1, one grid step inside the spacing of B's landing at 1.38
    found = result(change(tmp_path, ("  OBS\n    LAYER met1 ;\n      RECT 1.665 1.000 1.830 1.400 ;\n",
                                     "  PIN C\n    USE SIGNAL ;\n    PORT\n      LAYER met1 ;\n"
                                     "        RECT 1.660 1.000 1.830 1.400 ;\n    END\n  END C\n  OBS\n    LAYER met1 ;\n")))
    assert found.figures["points"]["B"] == 33 and found.figures["half_track"]["B"] == 0
    assert found.figures["other"] == ["C"]
    assert "not on li1, so not checked: C" in found.summary


def test_wide_metal_takes_the_wide_spacing(tmp_path):
    # Obstructions 0.205 um from the landing at x = 1.38: clear of 0.14, inside the 0.28 of met1 wider than 3 um
    narrow = result(change(tmp_path, ("RECT 1.665 1.000 1.830 1.400", "RECT 1.730 -2.000 1.930 4.000")))
    assert narrow.figures["half_track"]["B"] == 1
    wide = result(change(tmp_path, ("RECT 1.665 1.000 1.830 1.400", "RECT 1.730 -2.000 4.830 4.000")))
    assert wide.figures["half_track"]["B"] == 0 and wide.figures["points"]["B"] == 19


def test_cut_near_another_cut(tmp_path):
    # Pin D's mcon at 0.19 um from B's cut at x = 1.38 keeps it; one grid step nearer takes it
    def with_cut(left):
        box = f"RECT {left:.3f} 1.105 {left + 0.17:.3f} 1.275 ;"
        return result(change(tmp_path, ("  PIN VGND\n", f"  PIN D\n    USE SIGNAL ;\n    PORT\n      LAYER mcon ;\n"
                                        f"        {box}\n    END\n  END D\n  PIN VGND\n")))
    assert with_cut(1.655).figures["half_track"]["B"] == 1
    assert with_cut(1.650).figures["half_track"]["B"] == 0


def test_own_cut_at_the_point_passes(tmp_path):
    # B's own mcon at x = 1.38 keeps that point and takes the positions that would overlap it
    found = result(change(tmp_path, ("        RECT 1.295 1.105 1.465 1.275 ;\n",
                                     "        RECT 1.295 1.105 1.465 1.275 ;\n      LAYER mcon ;\n"
                                     "        RECT 1.295 1.105 1.465 1.275 ;\n")))
    assert found.figures["points"]["B"] == 1 and found.figures["half_track"]["B"] == 1


def test_supply_pins_are_not_checked():
    found = result()
    assert "VGND" not in found.figures["points"] and "VPWR" not in found.figures["points"]


# A pin reached only off the li1 tracks: counted off-track, and a finding only under the template's rule
@pytest.mark.parametrize("template", [False, True])
def test_pin_reached_off_the_tracks(tmp_path, template):
    found = result(cell(tmp_path, {"B": [("li1", (1.500, 1.105, 1.670, 1.275))]}, [("li1", (1.840, 0.9, 1.900, 1.5))]),
                   template=template)
    assert found.figures["on_track"]["B"] == 0 and found.figures["half_track"]["B"] == 0
    assert found.figures["off_track"]["B"] == 34
    if template:
        assert found.figures["template"]["B"] == 0
        assert found.findings[0].startswith("pin B has no access point on an li1 pin track that holds a whole mcon cut")
    else:
        assert found.findings == []


def test_pins_whose_best_points_conflict_each_count(tmp_path):
    # A's one point at x = 1.15 and B's at 1.49 put the cuts 0.17 um and the met1 0.05 um apart, so a router
    # can use only one of them; the check judges each pin alone and counts both as reached
    found = result(cell(tmp_path, {"A": [("li1", (1.065, 1.105, 1.235, 1.275))],
                                   "B": [("li1", (1.405, 1.105, 1.575, 1.275))]},
                        [("li1", (0.725, 0.9, 0.895, 1.5)), ("li1", (1.745, 0.9, 1.915, 1.5))]))
    assert found.figures["points"] == {"A": 1, "B": 1} and found.findings == []


# The template's rule on TH22 pin A moved along x alone (R24)
def test_moved_cases_are_the_committed_view_moved():
    for name, dx in MOVED.items():
        text = (CASES / name).read_text().splitlines()
        assert text[0].startswith("# Generated by tests/test_qa_pin_access.py") and text[1:] == moved(dx), name


@pytest.mark.parametrize("name", list(MOVED))
def test_template_rule_catches_a_pin_moved_along_x(name):
    found = result(CASES / name, KIT_TECH, "otter_ncl__th22_1", template=True)
    assert found.figures["points"]["A"] > 0 and found.figures["template"]["A"] == 0
    assert len(found.findings) == 1
    assert found.findings[0].startswith("pin A has no access point on an li1 pin track")


def test_template_rule_passes_the_built_view():
    found = result(TH22, KIT_TECH, "otter_ncl__th22_1", template=True)
    assert found.findings == [] and found.figures["template"]["A"] == 1


# The least count, with the counts in both orders
@pytest.mark.parametrize("edits, least", [
    ((), ("B", 34)),
    ((("RECT 0.605 0.765 0.775 1.615", "RECT 0.605 1.105 0.775 1.275"),
      ("RECT 1.295 1.105 1.465 1.275", "RECT 1.295 0.765 1.465 1.615")), ("A", 67)),
])
def test_least_of_unequal_counts(tmp_path, edits, least):
    found = result(change(tmp_path, *edits))
    counts = found.figures["points"]
    assert counts["A"] != counts["B"]
    assert (found.figures["least_pin"], found.figures["least"]) == least


def test_missing_lef_fails(tmp_path):
    with pytest.raises(QAError, match="does not exist"):
        result(tmp_path / "none.lef")


def test_garbled_lef_fails(tmp_path):
    with pytest.raises(QAError, match="case_cell"):
        result(change(tmp_path, ("END case_cell\n", "")))


@pytest.mark.parametrize("old, new, message", [
    ("  WIDTH 0.17 ;\n  SPACING 0.19", "  WIDTH 0.17x ;\n  SPACING 0.19", "cannot parse LAYER mcon WIDTH 0.17x"),
    ("  SPACING 0.19 ;\n", "", "LAYER mcon has no SPACING"),
    ("     WIDTH 0 0.14\n     WIDTH 3 0.28 ;", "     WIDTH 0 ;", "cannot parse LAYER met1 SPACINGTABLE"),
    ("END met1\n", "", "LAYER met1 has no END met1"),
    ("  DIRECTION HORIZONTAL ;\n", "  DIRECTION VERTICAL ;\n", "met1 HORIZONTAL"),
    ("VIA L1M1_PR DEFAULT", "VIA L1M1_PR", "has no DEFAULT VIA of li1, mcon and met1"),
    ("  RECT -0.145 -0.115 0.145 0.115 ;", "  RECT -0.145 -0.115 0.145 ;", "cannot parse VIA L1M1_PR RECT"),
    ("END L1M1_PR\n", "", "VIA L1M1_PR has no END L1M1_PR"),
    ("  PITCH 0.34 ;\n", "  PITCH 0.341 ;\n", "the li1 and met1 tracks are not on the 0.005 um grid"),
])
def test_garbled_tech_lef_fails(tmp_path, old, new, message):
    with pytest.raises(QAError, match=message):
        result(tech_lef=edit(tmp_path, old, new, TECH, "case.tlef"))


def test_tech_lef_without_met1_fails(tmp_path):
    path = tmp_path / "case.tlef"
    path.write_text(TECH.read_text().replace("LAYER met1\n", "LAYER metal1\n").replace("END met1\n", "END metal1\n"))
    with pytest.raises(QAError, match="has no LAYER met1"):
        result(tech_lef=path)


def test_missing_tech_lef_fails(tmp_path):
    with pytest.raises(QAError, match="does not exist"):
        result(tech_lef=tmp_path / "none.tlef")


def test_pin_with_no_shape_fails(tmp_path):
    # A pin that KLayout reads no shape of would go unchecked, so the cell is refused
    with pytest.raises(QAError, match="pins C have no shape that KLayout named"):
        result(change(tmp_path, ("  PIN VGND\n", "  PIN C\n    USE SIGNAL ;\n  END C\n  PIN VGND\n")))


def test_property_definitions_are_not_macros(tmp_path):
    found = result(change(tmp_path, ("MACRO case_cell\n", "PROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\n"
                                     "END PROPERTYDEFINITIONS\nMACRO case_cell\n")))
    assert found.figures["points"] == {"A": 201, "B": 34}
