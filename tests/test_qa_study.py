# Kit study tests

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from otter_lint.qa import Result, openroad, pin_access, study
from otter_lint.qa.openroad import OpenroadError, Point

from qa_cases import ROOT

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A")
LIBRARY = "sky130_fd_sc_hd"
REPORT = ROOT / "tests" / "fixtures" / "signoff_hd_report.json"

# A stand-in for signoff that writes a given report.json and exits with a given status
STUB = f"""#!{sys.executable}
import os, shutil, sys
from pathlib import Path
Path("stub_arguments").write_text(" ".join(sys.argv[1:]))
report = os.environ["STUB_REPORT"]
if report != "none":
    Path("build/signoff/hd").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(report, "build/signoff/hd/report.json")
print("stub signoff: wrote", report)
sys.exit(int(os.environ["STUB_EXIT"]))
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the template and signoff/hd.toml, a PDK root that links to the kit, and the stub."""
    (tmp_path / "library").mkdir()
    shutil.copy(ROOT / "library" / "template.toml", tmp_path / "library")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "hd.toml", tmp_path / "signoff")
    kit = tmp_path / "pdk" / "sky130A"
    (kit / "libs.tech").mkdir(parents=True)
    (kit / "libs.tech" / "klayout").symlink_to(KIT / "libs.tech" / "klayout")
    (kit / "libs.ref" / LIBRARY).mkdir(parents=True)
    for folder in ("lef", "gds", "techlef"):
        (kit / "libs.ref" / LIBRARY / folder).symlink_to(KIT / "libs.ref" / LIBRARY / folder)
    stub = tmp_path / "bin" / "signoff"
    stub.parent.mkdir()
    stub.write_text(STUB)
    stub.chmod(0o755)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{stub.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STUB_REPORT", str(REPORT))
    monkeypatch.setenv("STUB_EXIT", "1")
    monkeypatch.chdir(tmp_path)

    # Stand in for OpenROAD with a run that reaches every pin of the check at one point
    monkeypatch.setattr(study, "openroad_comparison", agreeing)
    return tmp_path


def agreeing(library, cells, folder):
    rows = []
    for cell in cells:
        check = pin_access.access(library, cell)
        found = {pin: [Point(0, 0, "li1", "on", "on")] if access.total else [] for pin, access in check.items()}
        rows += openroad.compare(cell, check, found)
    return rows, 0.5


def run():
    args = argparse.Namespace(library=LIBRARY, kit=None, build="build", tap=None, config="signoff/hd.toml",
                              report="build/study/hd/hd_findings.md")
    status = study.main(args)
    print(f"study exit {status}")
    return status


def off_grid_inv_1(project):
    """A kit LEF whose inv_1 is 0.1 nm wider than the grid allows."""
    source = KIT / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = source.read_text()
    start = text.index(f"MACRO {LIBRARY}__inv_1\n")
    size = text.index("SIZE 1.380 BY 2.720 ;", start)
    folder = project / "pdk" / "sky130A" / "libs.ref" / LIBRARY / "lef"
    folder.unlink()
    folder.mkdir()
    (folder / f"{LIBRARY}.lef").write_text(text[:size] + "SIZE 1.3801 BY 2.720 ;" + text[size + len("SIZE 1.380 BY 2.720 ;"):])


def test_findings_do_not_fail_the_study(project, capsys):
    off_grid_inv_1(project)
    assert run() == 0
    printed = capsys.readouterr().out
    assert f"study {LIBRARY}__inv_1: grid 2, wells 0, pin_access 0 findings" in printed
    assert "study: pin access on 1707 signal pins on li1: 1619 reached on an li1 track" in printed
    assert "study: OpenROAD pin access on the 34 cells of signoff/hd.toml, 152 signal pins on li1: both reach 152" \
        in printed
    report = (project / "build/study/hd/hd_findings.md").read_text()
    print(report)
    assert "| grid | otter-lint | 439 | 10 | 18 |" in report
    assert "texts outside the deck's layers: 16 GDS points off the grid in 9 cells" in printed
    assert "| LEF | 186288 | 2 |" in report and "| GDS vertices and texts | 53320 and 6164 | 16, in 9 cells |" in report
    assert "| pin_access | otter-lint | 437 |" in report and "| on li1, checked | 1707 |" in report
    assert "| with access points off the li1 tracks only | 21 |" in report
    assert "| both reach | 152 |" in report and "agree on whether every pin is reached" in report
    assert "| abutment | signoff | 2 | 0 | 0 |" in report and "| lef | signoff | 102 | 1 | 1 |" in report
    assert "- grid, the first 5 of 18:" in report
    assert "lpflow_lsbuf_lh_isowell_tap_1/size" in report
    assert (project / "stub_arguments").read_text() == "run signoff/hd.toml --only drc,lef,abutment"
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fill_1"):
        assert (project / "build/study/hd/gds" / f"{cell}.gds").stat().st_size > 0
    assert (project / "build/study/hd/lef/sky130_fd_sc_hd.lef").exists()


def test_disagreements_are_listed(project, monkeypatch):
    # OpenROAD reaching no pin of and2_1 leaves its three pins to the check alone
    def none_on_and2(library, cells, folder):
        rows, seconds = agreeing(library, cells, folder)
        for row in rows:
            if row.cell == f"{LIBRARY}__and2_1":
                row.points, row.verdict = [], "check"
                row.shape = [("0.1", "0.2", "0.3", "0.4")]
        return rows, seconds
    monkeypatch.setattr(study, "openroad_comparison", none_on_and2)
    assert run() == 0
    report = (project / "build/study/hd/hd_findings.md").read_text()
    assert "| only the check reaches | 3 |" in report
    assert f"- `{LIBRARY}__and2_1` A, only the check reaches" in report
    assert "  - li1: (0.1, 0.2, 0.3, 0.4)" in report and "  - OpenROAD: none" in report


def test_failed_openroad_run_fails_the_study(project, monkeypatch):
    def failing(library, cells, folder):
        raise OpenroadError("OpenROAD left no access_points.json")
    monkeypatch.setattr(study, "openroad_comparison", failing)
    assert run() == 1


def test_missing_kit_file_fails_the_study(project):
    (project / "pdk" / "sky130A" / "libs.ref" / LIBRARY / "gds").unlink()
    assert run() == 1


def test_unknown_kit_fails_the_study(project):
    args = argparse.Namespace(library=LIBRARY, kit="nokit", build="build", tap=None, config="signoff/hd.toml",
                              report="build/study/hd/hd_findings.md")
    assert study.main(args) == 1


@pytest.mark.parametrize("status", ["0", "1"])
def test_either_verdict_is_read(project, monkeypatch, status):
    monkeypatch.setenv("STUB_EXIT", status)
    assert run() == 0


def test_signoff_exit_2_fails_the_study(project, monkeypatch):
    monkeypatch.setenv("STUB_EXIT", "2")
    assert run() == 1


def test_missing_report_fails_the_study(project, monkeypatch):
    monkeypatch.setenv("STUB_REPORT", "none")
    assert run() == 1


def test_missing_signoff_fails_the_study(project, monkeypatch):
    monkeypatch.setenv("PATH", str(project / "empty"))
    assert run() == 1


def edited_report(project, change):
    report = json.loads(REPORT.read_text())
    change(report)
    path = project / "edited.json"
    path.write_text(json.dumps(report))
    return path


def item_error(report):
    report["checks"]["drc"]["items"][0]["status"] = "error"


def no_lef_section(report):
    del report["checks"]["lef"]


def cell_not_read(report):
    report["checks"]["drc"]["items"] = [item for item in report["checks"]["drc"]["items"]
                                        if item["name"] != "sky130_fd_sc_hd__maj3_1"]


def check_error(report):
    report["checks"]["abutment"]["status"] = "error"


@pytest.mark.parametrize("change", [item_error, no_lef_section, cell_not_read, check_error])
def test_report_that_judged_too_little_fails_the_study(project, monkeypatch, change):
    monkeypatch.setenv("STUB_REPORT", str(edited_report(project, change)))
    assert run() == 1


def test_garbled_report_fails_the_study(project, monkeypatch):
    garbled = project / "garbled.json"
    garbled.write_text(REPORT.read_text()[:500])
    monkeypatch.setenv("STUB_REPORT", str(garbled))
    assert run() == 1


def test_cell_not_in_the_kit_fails_the_study(project):
    config = project / "signoff" / "hd.toml"
    config.write_text(config.read_text().replace('"sky130_fd_sc_hd__inv_1",', '"sky130_fd_sc_hd__inv_99",'))
    assert run() == 1


def test_study_refuses_the_own_library(project):
    args = argparse.Namespace(library="otter_ncl", kit=None, build="build", tap=None, config="signoff/hd.toml",
                              report="build/study/hd/hd_findings.md")
    assert study.main(args) == 1


def test_access_counts_by_hand():
    def figures(**pins):
        return {"points": {pin: sum(kinds) for pin, kinds in pins.items()},
                **{f"{kind}_track": {pin: kinds[k] for pin, kinds in pins.items()}
                   for k, kind in enumerate(pin_access.KINDS)}}
    results = [
        Result("pin_access", "one", "", [], {**figures(A=(1, 2, 30), B=(0, 0, 0)), "other": []}),
        Result("pin_access", "two", "", [], {**figures(A=(0, 1, 5), Y=(0, 0, 7), Z=(2, 0, 0)), "other": ["C"]}),
    ]
    assert study.access_counts(results) == {"checked": 5, "on_track": 2, "half_only": 1, "off_only": 1, "none": 1,
                                            "other": 1, "cells_none": 1}


def test_grid_counts_by_hand():
    def cell(name, lef, gds, texts, off):
        return Result("grid", name, "", ["finding"] * off, {"values": lef, "gds_values": gds, "gds_texts": texts,
                                                            "gds_findings": off})
    results = [Result("grid", "site unit", "", [], {"values": 2}), cell("one", 10, 8, 1, 0), cell("two", 20, 16, 3, 2)]
    assert study.grid_counts(results) == {"lef": 30, "gds": 24, "texts": 4, "gds_findings": 2, "gds_cells": 1}
