# OpenROAD pin access comparison tests

import argparse
import json
import subprocess
import sys

import pytest

from otter_lint.layout.build import cell_folders
from otter_lint.qa import openroad
from otter_lint.qa.openroad import OpenroadError, Point
from otter_lint.qa.pin_access import Access

from qa_cases import CASES, ROOT

CASE = CASES / "openroad_access.json"


def point(x, y, layer="li1", x_track="on", y_track="on"):
    return Point(x, y, layer, x_track, y_track)


# The parser
def test_parser_reads_the_case():
    cells = openroad.parse(CASE)
    assert sorted(cells) == ["case_cell", "case_tap"] and cells["case_tap"] == {}
    assert {pin: len(points) for pin, points in cells["case_cell"].items()} == {"A": 5, "X": 1, "Y": 0}
    assert cells["case_cell"]["A"][2] == Point(1150, 1020, "li1", "on", "half")


def test_case_against_unequal_counts():
    # A: 1 point by the check and 5 by OpenROAD; X: 3 and 1; Y: 2 and none
    found, rows = verdicts({"A": access((1150, 1190)), "X": access((3450, 1530), (3450, 1870), (2990, 850)),
                            "Y": access((690, 1190), (690, 850))}, openroad.parse(CASE)["case_cell"])
    assert found == {"A": "both", "X": "both", "Y": "check"}
    assert [(len(row.tracked()), len(row.shared())) for row in rows] == [(2, 1), (1, 1), (0, 0)]


def garble(old, new):
    text = CASE.read_text()
    assert text.count(old) >= 1, f"{old!r} is not in {CASE}"
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    CASE.read_text()[:400],
    garble('"y_track": "on"', '"y_track": "near"'),
    garble('"x": 1150, ', ''),
    garble('"x": 1150', '"x": 1150.0'),
    garble('"units": "nm"', '"units": "um"'),
    json.dumps({"units": "nm", "cells": {}}),
    "",
], ids=["truncated", "unknown position", "no x", "float x", "units", "no cells", "empty"])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "access_points.json"
    path.write_text(text)
    with pytest.raises(OpenroadError) as error:
        openroad.parse(path)
    print(error.value)


def test_missing_output_fails(tmp_path):
    with pytest.raises(OpenroadError, match="does not exist"):
        openroad.parse(tmp_path / "access_points.json")


# Judging the run
@pytest.mark.parametrize("returncode, log, written, message", [
    (1, "Traceback (most recent call last):\n", True, "exited 1: Traceback"),
    (0, "[ERROR DRT-0511] -bottom_routing_layer is deprecated.\n", True, "printed an error: \\[ERROR DRT-0511\\]"),
    (0, "openroad_access: read 5 cells\n", False, "left no"),
])
def test_failed_run_fails(tmp_path, returncode, log, written, message):
    output = tmp_path / "access_points.json"
    if written:
        output.write_text(CASE.read_text())
    with pytest.raises(OpenroadError, match=message):
        openroad.judge(returncode, log, output)


def test_clean_run_passes(tmp_path):
    output = tmp_path / "access_points.json"
    output.write_text(CASE.read_text())
    openroad.judge(0, "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported.\n", output)


# The comparison
def access(*points):
    """The check's Access of one pin with points (x, y) in nm, each a one-point interval."""
    tracks = {}
    for x, y in points:
        tracks.setdefault(y * 1000, []).append((x * 1000, x * 1000))
    return Access(tracks, {"on": len(points), "half": 0, "off": 0}, [], len(points), {"li1": 0, "met1": 0, "cut": 0})


def verdicts(check, found):
    rows = openroad.compare("case_cell", check, found)
    for row in rows:
        print(openroad.line(row))
    return {row.pin: row.verdict for row in rows}, rows


FOUR = [(690, 1190), (1150, 1190), (1380, 850), (1610, 850)]


# Unequal counts in both orders, and none on either side
@pytest.mark.parametrize("ours, theirs, verdict", [
    (FOUR, FOUR[:1], "both"), (FOUR[:1], FOUR, "both"),
    (FOUR, [], "check"), ([], FOUR, "openroad"), ([], [], "neither"),
])
def test_verdict_of_one_pin(ours, theirs, verdict):
    found, rows = verdicts({"A": access(*ours)}, {"A": [point(*xy) for xy in theirs]})
    assert found == {"A": verdict}
    assert openroad.tally(rows)[verdict] == 1 and openroad.tally(rows)["pins"] == 1


def test_points_on_other_layers_reach_too():
    # A point on the pin's met1 is OpenROAD's reach all the same, though the check's definition leaves it out
    found, rows = verdicts({"A": access()}, {"A": [point(1150, 1190, layer="met1")]})
    assert found == {"A": "openroad"} and rows[0].tracked() == []


def test_shared_points_by_hand():
    # Of OpenROAD's four points, one is off the met1 tracks, one on met1, and of the two on li1 at a track,
    # (1150, 1190) is a point of the check and (1610, 850) is not
    check = {"A": access((690, 1190), (1150, 1190))}
    theirs = [point(1150, 1190), point(1610, 850), point(1150, 1020, y_track="half"), point(690, 1190, layer="met1")]
    _, rows = verdicts(check, {"A": theirs})
    counts = openroad.tally(rows)
    assert (counts["points"], counts["tracked"], counts["shared"]) == (4, 2, 1)
    assert openroad.line(rows[0]) == ("openroad case_cell A: both reach; check 2 points (2 on, 0 half, 0 off the li1 "
                                      "tracks), OpenROAD 4 (2 on li1 at a met1 track, 1 of them points of the check)")


def test_cell_missing_from_openroad_fails():
    with pytest.raises(OpenroadError, match="case_cell is missing"):
        openroad.compare("case_cell", {"A": access(*FOUR)}, None)


def test_pin_missing_from_openroad_fails():
    with pytest.raises(OpenroadError, match="case_cell pins B are missing"):
        openroad.compare("case_cell", {"A": access(*FOUR), "B": access()}, {"A": []})


def test_pins_not_on_li1_are_left_out():
    found, _ = verdicts({"A": access(*FOUR)}, {"A": [point(*FOUR[0])], "C": [point(1150, 1190, layer="met1")]})
    assert found == {"A": "both"}


# The real run, which needs OpenROAD and fails without it
def test_openroad_against_the_check_on_the_built_cells(capsys):
    build = ROOT / "build"
    cells = list(cell_folders(ROOT / "library"))
    needed = [build / "lef" / "otter_ncl_sites.lef"]
    needed += [build / folder / f"{cell}.{folder}" for cell in cells for folder in ("lef", "gds")]
    if not all(path.is_file() for path in needed):
        for command in ("layout", "site-lef"):
            print(f"building: otter_lint {command}")
            subprocess.run([sys.executable, "-m", "otter_lint", command], cwd=ROOT, check=True, timeout=1200)

    status = openroad.main(argparse.Namespace(library="otter_ncl", kit=None, build=str(build), tap=None, cells=None))
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "openroad otter_ncl__th22_1 X: both reach" in output
    assert output.splitlines()[-1].startswith("openroad: otter_ncl, 5 cells, 12 signal pins on li1: both reach ")


def test_unknown_cell_fails(capsys):
    status = openroad.main(argparse.Namespace(library="otter_ncl", kit=None, build=str(ROOT / "build"), tap=None,
                                              cells=["otter_ncl__nocell_1"]))
    assert status == 1 and "has no MACRO otter_ncl__nocell_1" in capsys.readouterr().out


def test_cells_with_no_pin_on_li1_fail(capsys):
    # The tap and fill cells have no signal pin, so a run on them alone compares nothing
    status = openroad.main(argparse.Namespace(library="otter_ncl", kit=None, build=str(ROOT / "build"), tap=None,
                                              cells=["otter_ncl__fill_1", "otter_ncl__tap_1"]))
    output = capsys.readouterr().out
    print(output)
    assert status == 1 and "no signal pin on li1 in 2 cells, so nothing was compared" in output
