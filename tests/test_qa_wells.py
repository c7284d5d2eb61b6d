# Wells check tests

import klayout.db as kdb
import pytest

from otter_lint.layout import build
from otter_lint.qa import wells
from otter_lint.qa.library import QAError, open_library

from qa_cases import ROOT, cell_files, library

WIDTH = 0.92
FULL = (-0.19, 1.19, 1.11, 2.57)


def run(tmp_path, nwell, height=2.38, shapes=(), labels=(), name="case_cell"):
    lef, gds = cell_files(tmp_path, name, WIDTH, height, nwell, shapes, labels)
    result = wells.check(library(lef, gds, tap="other"), name)
    for line in result.lines():
        print(line)
    return result


def notched(x0, x1, y0=1.6, y1=2.0):
    """The full nwell with a box from x0 to x1 and y0 to y1 taken out."""
    left, bottom, right, top = FULL
    return [(left, bottom, right, y0), (left, y1, right, top)] + \
        [box for box in ((left, y0, x0, y1), (x1, y0, right, y1)) if box[2] > box[0]]


def test_full_nwell_passes(tmp_path):
    result = run(tmp_path, [FULL])
    assert result.findings == []
    assert result.figures["left"] == result.figures["right"] == pytest.approx(1.38, abs=1e-6)


# A notch that reaches one grid step past the edge, and one that stops at it
@pytest.mark.parametrize("side, notch", [("right", (0.915, 1.11)), ("left", (-0.19, 0.005))])
def test_notch_one_grid_step_deep_fails(tmp_path, side, notch):
    result = run(tmp_path, notched(*notch))
    assert result.findings == [
        f"nwell missing at the {side} edge (x = {0.0 if side == 'left' else WIDTH:.3f}) from y = 1.600 to 2.000 um, "
        f"inside the band 1.190 to 2.570 um"]
    assert result.figures[side] == pytest.approx(0.57, abs=1e-6)
    assert result.figures["least"] == pytest.approx(0.57, abs=1e-6) and result.figures["least_edge"] == side


@pytest.mark.parametrize("notch", [(0.92, 1.11), (-0.19, 0.0)], ids=["right", "left"])
def test_notch_outside_the_edge_passes(tmp_path, notch):
    assert run(tmp_path, notched(*notch)).findings == []


@pytest.mark.parametrize("box, gap", [
    ((-0.19, 1.19, 1.11, 2.565), "from y = 2.565 to 2.570 um"),
    ((-0.19, 1.195, 1.11, 2.57), "from y = 1.190 to 1.195 um"),
])
def test_nwell_one_grid_step_short_of_the_band_fails(tmp_path, box, gap):
    result = run(tmp_path, [box])
    assert len(result.findings) == 2 and all(gap in finding for finding in result.findings)
    assert result.figures["least"] == pytest.approx(1.375, abs=1e-6)


# The least of two unequal edges, in both orders
@pytest.mark.parametrize("boxes, least_edge", [
    ([(-0.19, 1.19, 0.46, 2.57), (0.46, 1.0, 1.11, 2.57)], "left"),
    ([(-0.19, 1.0, 0.46, 2.57), (0.46, 1.19, 1.11, 2.57)], "right"),
])
def test_least_height_of_unequal_edges(tmp_path, boxes, least_edge):
    result = run(tmp_path, boxes)
    other = "right" if least_edge == "left" else "left"
    assert result.findings == []
    assert result.figures[least_edge] == pytest.approx(1.38, abs=1e-6)
    assert result.figures[other] == pytest.approx(1.57, abs=1e-6)
    assert result.figures["least_edge"] == least_edge and result.figures["least"] == pytest.approx(1.38, abs=1e-6)
    assert "least 1.380 um" in result.summary


# Two-row cells
def test_two_row_cell_with_one_nwell_passes(tmp_path):
    result = run(tmp_path, [(-0.19, 1.19, 1.11, 3.57)], height=4.76)
    assert result.findings == [] and result.figures["band"] == pytest.approx((1.19, 3.57))
    assert result.figures["least"] == pytest.approx(2.38, abs=1e-6)


def test_two_row_cell_with_split_nwell_fails(tmp_path):
    result = run(tmp_path, [(-0.19, 1.19, 1.11, 2.30), (-0.19, 2.46, 1.11, 3.57)], height=4.76)
    assert [finding.split(" (")[0] for finding in result.findings] == ["nwell missing at the left edge",
                                                                       "nwell missing at the right edge"]
    assert all("from y = 2.300 to 2.460 um" in finding for finding in result.findings)


def test_three_rows_high_fails(tmp_path):
    result = run(tmp_path, [FULL], height=7.14)
    assert result.findings == ["height 7.140 um is not one or two rows of 2.380 um"]


def test_no_nwell_fails(tmp_path):
    result = run(tmp_path, [])
    assert result.figures["least"] == 0
    assert len(result.findings) == 2 and "from y = 1.190 to 2.570 um" in result.findings[0]


def test_origin_off_zero_cannot_run(tmp_path):
    lef, gds = cell_files(tmp_path, "case_cell", WIDTH, 2.38, [FULL])
    lef.write_text(lef.read_text().replace("ORIGIN 0.000 0.000", "ORIGIN 0.460 0.000"))
    with pytest.raises(QAError, match="needs ORIGIN 0 0"):
        wells.check(library(lef, gds, tap="other"), "case_cell")


# Tap ties
@pytest.fixture(scope="module")
def tap(tmp_path_factory):
    out = tmp_path_factory.mktemp("tap")
    print("building otter_ncl__tap_1")
    return build.build_cell("otter_ncl__tap_1", ROOT / "library", out)


def edited_tap(tmp_path, tap, change):
    """A copy of the built tap cell's GDS after change(layout, cell)."""
    gds, lef = tap
    layout = kdb.Layout()
    layout.read(str(gds))
    change(layout, layout.cell("otter_ncl__tap_1"))
    path = tmp_path / "otter_ncl__tap_1.gds"
    layout.write(str(path))
    return lef, path


def tap_result(lef, gds):
    result = wells.check(library(lef, gds, tap="otter_ncl__tap_1"), "otter_ncl__tap_1")
    for line in result.lines():
        print(line)
    return result


def delete(layer, below=None, above=None):
    def change(layout, cell):
        index = layout.find_layer(*layer)
        for shape in list(cell.shapes(index).each()):
            y = shape.bbox().center().y * layout.dbu
            if (below is None or y < below) and (above is None or y > above):
                cell.shapes(index).erase(shape)
    return change


def swap_rail_labels(layout, cell):
    index = layout.find_layer(68, 5)
    for shape in list(cell.shapes(index).each()):
        text = shape.text
        text.string = {"VPWR": "VGND", "VGND": "VPWR"}[text.string]
        shape.text = text


def test_built_tap_ties_both_wells(tap):
    result = tap_result(tap[1], tap[0])
    assert result.findings == []
    assert "ntap in nwell on VPWR, ptap on VGND" in result.summary


@pytest.mark.parametrize("change, expected", [
    (swap_rail_labels, ["ntap at (0.460, 1.850) connects to VGND, not VPWR",
                        "ptap at (0.460, 0.530) connects to VPWR, not VGND"]),
    (delete((65, 44), below=1.19), ["the tap cell has no ptap"]),
    (delete((65, 44), above=1.19), ["the tap cell has no ntap"]),
    (delete((67, 44), above=1.19), ["ntap at (0.460, 1.850) connects to an unlabelled net, not VPWR"]),
])
def test_tap_that_does_not_tie_fails(tmp_path, tap, change, expected):
    result = tap_result(*edited_tap(tmp_path, tap, change))
    assert result.findings == expected


def test_tap_outside_nwell_fails(tmp_path, tap):
    result = tap_result(*edited_tap(tmp_path, tap, delete((64, 20))))
    assert "ntap at (0.460, 1.850) is not inside nwell" in result.findings


# Hand calculation on drawn cells
def test_th22_height_by_hand(tmp_path):
    print("building otter_ncl__th22_1")
    gds, lef = build.build_cell("otter_ncl__th22_1", ROOT / "library", tmp_path)
    result = wells.check(library(lef, gds, tap="otter_ncl__tap_1"), "otter_ncl__th22_1")
    print(next(result.lines()))

    # Take the nwell's drawn edges from the LEF pin VPB: RECT -0.190 1.190 3.870 2.570
    assert "RECT -0.190 1.190 3.870 2.570 ;" in lef.read_text()
    by_hand = 2.570 - 1.190
    assert result.figures["left"] == pytest.approx(by_hand, abs=1e-6)
    assert result.figures["right"] == pytest.approx(by_hand, abs=1e-6)


def test_kit_inv_1_height_by_hand():
    kit = open_library("sky130_fd_sc_hd")
    result = wells.check(kit, "sky130_fd_sc_hd__inv_1")
    print(next(result.lines()))

    # Take the band from tapvpwrvgnd_1's nwell box (-0.19, 1.305) to (0.65, 2.91), and inv_1's from
    # (-0.19, 1.305) to (1.57, 2.91)
    assert wells.band(kit) == pytest.approx((1.305, 2.91))
    assert result.figures["least"] == pytest.approx(2.91 - 1.305, abs=1e-6)
    assert result.findings == []
