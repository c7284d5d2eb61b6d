# QA library and command tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from otter_lint.layout import build
from otter_lint.qa import grid, pin_access, wells
from otter_lint.qa.library import OWN, QAError, open_library

from qa_cases import ROOT

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A library copy with TH22 and TAP only, built into its own build folder."""
    root = tmp_path_factory.mktemp("own")
    (root / "library" / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "library" / "template.toml", root / "library" / "template.toml")
    for family in ("th22", "tap"):
        shutil.copytree(ROOT / "library" / "cells" / family, root / "library" / "cells" / family)
    for cell in ("otter_ncl__th22_1", "otter_ncl__tap_1"):
        print(f"building {cell}")
        build.build_cell(cell, root / "library", root / "build")
    shutil.copy(ROOT / "views" / "lef" / "otter_ncl_sites.lef", root / "build" / "lef" / "otter_ncl_sites.lef")
    return root


@pytest.fixture
def copy(built, tmp_path):
    """A copy of the built library that a test may damage."""
    target = tmp_path / "own"
    shutil.copytree(built, target)
    return target


def own(root, kit=None):
    return open_library(OWN, kit, root / "build", root / "library")


def test_own_library_passes(built):
    library = own(built)
    assert library.cells == ["otter_ncl__tap_1", "otter_ncl__th22_1"]
    assert library.tap == "otter_ncl__tap_1" and library.band == pytest.approx((1.19, 2.57))
    for module in (grid, wells, pin_access):
        for item in module.items(library):
            result = module.check(library, item)
            print(next(result.lines()))
            assert result.findings == []


# Kit and library names
@pytest.mark.parametrize("name", [OWN, "sky130_fd_sc_hd"])
def test_unknown_kit_fails(built, name):
    with pytest.raises(QAError, match=r"kit 'nokit' is not installed under \$PDK_ROOT") as caught:
        open_library(name, "nokit", built / "build", built / "library")
    print(f"refused as expected: {caught.value}")


@pytest.mark.parametrize("name", [OWN, "sky130_fd_sc_hd"])
def test_tap_cell_not_in_the_library_fails(built, name):
    with pytest.raises(QAError, match=f"tap cell notap_1 is not a MACRO of {name}"):
        open_library(name, None, built / "build", built / "library", tap="notap_1")


def test_unknown_library_fails():
    with pytest.raises(QAError, match=r"library 'nolib' is not otter_ncl and not in .*libs.ref, which holds: .*sky130_fd_sc_hd"):
        open_library("nolib")


# Missing and garbled files of the own library
@pytest.mark.parametrize("path, message", [
    ("build/lef/otter_ncl__th22_1.lef", r"LEF .*build/lef/otter_ncl__th22_1.lef does not exist"),
    ("build/gds/otter_ncl__th22_1.gds", r"GDS .*build/gds/otter_ncl__th22_1.gds does not exist"),
    ("build/lef/otter_ncl_sites.lef", r"LEF .*build/lef/otter_ncl_sites.lef does not exist"),
])
def test_missing_file_fails(copy, path, message):
    (copy / path).unlink()
    with pytest.raises(QAError, match=message) as caught:
        own(copy)
    print(f"refused as expected: {caught.value}")


def test_garbled_gds_fails(copy):
    (copy / "build/gds/otter_ncl__th22_1.gds").write_bytes(b"not a GDS stream\n" * 8)
    with pytest.raises(QAError, match=r"GDS .*otter_ncl__th22_1.gds cannot be read"):
        own(copy)


def test_gds_without_its_cell_fails(copy):
    shutil.copy(copy / "build/gds/otter_ncl__tap_1.gds", copy / "build/gds/otter_ncl__th22_1.gds")
    with pytest.raises(QAError, match=r"otter_ncl__th22_1.gds holds no cell otter_ncl__th22_1"):
        own(copy)


def test_garbled_lef_fails(copy):
    path = copy / "build/lef/otter_ncl__th22_1.lef"
    text = path.read_text()
    assert text.count("RECT 0.000 -0.240 3.680 0.240 ;") == 1
    path.write_text(text.replace("RECT 0.000 -0.240 3.680 0.240 ;", "RECT 0.000 -0.240 3.680 ;"))
    with pytest.raises(QAError, match=r"LEF .*otter_ncl__th22_1.lef cannot be read: Not a floating-point value") as caught:
        own(copy)
    print(f"refused as expected: {caught.value}")


def set_tech_lef(root, path):
    template = root / "library" / "template.toml"
    text = template.read_text()
    old = 'tech_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"'
    assert text.count(old) == 1
    template.write_text(text.replace(old, f'tech_lef = "{path}"'))


def test_missing_tech_lef_fails(copy):
    set_tech_lef(copy, copy / "none.tlef")
    with pytest.raises(QAError, match=r"tech LEF .*none.tlef .* does not exist"):
        own(copy)


def test_missing_drc_deck_fails(copy):
    template = copy / "library" / "template.toml"
    old = 'drc_deck = "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"'
    assert template.read_text().count(old) == 1
    template.write_text(template.read_text().replace(old, f'drc_deck = "{copy / "none.drc"}"'))
    with pytest.raises(QAError, match=r"DRC deck .*none.drc \(kit.drc_deck .*\) does not exist") as caught:
        own(copy)
    print(f"refused as expected: {caught.value}")


def test_garbled_tech_lef_fails(copy):
    source = KIT_LIBRARY / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    garbled = copy / "garbled.tlef"
    garbled.write_text(source.read_text().replace("MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.005um ;"))
    set_tech_lef(copy, garbled)
    with pytest.raises(QAError, match=r"garbled.tlef:\d+: cannot parse the MANUFACTURINGGRID"):
        own(copy)


# Missing and garbled files of a kit library
@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A PDK root whose sky130_fd_sc_hd links to the kit's own files, one folder at a time."""
    root = tmp_path / "pdk"
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    (root / "sky130A" / "libs.tech").mkdir(parents=True)
    library.mkdir(parents=True)
    for folder in ("lef", "gds", "techlef"):
        (library / folder).symlink_to(KIT_LIBRARY / folder)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return library


@pytest.mark.parametrize("folder, message", [
    ("gds", r"GDS .*sky130_fd_sc_hd.gds does not exist"),
    ("lef", r"LEF .*sky130_fd_sc_hd.lef does not exist"),
    ("techlef", r"tech LEF .*sky130_fd_sc_hd__nom.tlef does not exist"),
])
def test_kit_file_missing_fails(kit_copy, folder, message):
    (kit_copy / folder).unlink()
    with pytest.raises(QAError, match=message) as caught:
        open_library("sky130_fd_sc_hd")
    print(f"refused as expected: {caught.value}")


def test_kit_gds_missing_cells_fails(kit_copy):
    # Keep two cells of the kit's GDS
    layout = kdb.Layout()
    layout.read(str(KIT_LIBRARY / "gds" / "sky130_fd_sc_hd.gds"))
    keep = kdb.SaveLayoutOptions()
    keep.select_cell(layout.cell("sky130_fd_sc_hd__inv_1").cell_index())
    keep.add_cell(layout.cell("sky130_fd_sc_hd__tapvpwrvgnd_1").cell_index())
    (kit_copy / "gds").unlink()
    (kit_copy / "gds").mkdir()
    layout.write(str(kit_copy / "gds" / "sky130_fd_sc_hd.gds"), keep)
    with pytest.raises(QAError, match=r"sky130_fd_sc_hd.gds holds no cell sky130_fd_sc_hd__\w+, .* and 430 more"):
        open_library("sky130_fd_sc_hd")


def test_kit_library_loads():
    library = open_library("sky130_fd_sc_hd")
    print(f"{len(library.cells)} cells, sites {[site.name for site in library.sites]}, row {library.row} um")
    assert len(library.cells) == 437
    assert [site.name for site in library.sites] == ["unithd", "unithddbl"]
    assert library.tap == "sky130_fd_sc_hd__tapvpwrvgnd_1" and library.row == pytest.approx(2.72)


# The command
def check(root, *arguments):
    command = [sys.executable, "-m", "otter_lint", "check", "--build", "build", *arguments]
    print("running", " ".join(command[2:]))
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=120)
    print(done.stdout[-3000:], done.stderr[-3000:])
    return done


def test_command_passes_and_prints_each_cell(built):
    done = check(built)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    for cell in ("otter_ncl__th22_1", "otter_ncl__tap_1"):
        assert any(line.startswith(f"grid {cell}: ") for line in lines)
        assert any(line.startswith(f"wells {cell}: nwell 1.380 um at the left edge") for line in lines)
    assert "pin_access otter_ncl__th22_1: points on/half/off the li1 tracks A 1/0/30, B 2/0/0, X 3/1/108, least 2 on B; on the template's tracks A 1, B 2, X 3" in lines
    assert "pin_access otter_ncl__tap_1: no signal pin" in lines
    assert lines[-1] == "check: PASS, grid wells pin_access on 2 cells of otter_ncl"


def test_command_fails_with_a_finding(copy):
    path = copy / "build/lef/otter_ncl__th22_1.lef"
    path.write_text(path.read_text().replace("SIZE 3.680 BY 2.380 ;", "SIZE 3.6801 BY 2.380 ;"))
    done = check(copy, "grid")
    assert done.returncode == 1
    assert "grid otter_ncl__th22_1: FINDING SIZE and ORIGIN point (3.6801, 0) um is off the 0.005 um grid" in done.stdout
    assert done.stdout.splitlines()[-1].startswith("check: FAILED")


def test_command_with_unknown_kit_fails(built):
    done = check(built, "--kit", "nokit")
    assert done.returncode == 1 and "kit 'nokit' is not installed" in done.stderr


def test_command_with_unknown_check_fails(built):
    done = check(built, "spacing")
    assert done.returncode == 2 and "no check spacing" in done.stderr


def test_command_with_missing_gds_fails(copy):
    (copy / "build/gds/otter_ncl__tap_1.gds").unlink()
    done = check(copy)
    assert done.returncode == 1 and "otter_ncl__tap_1.gds does not exist" in done.stderr
