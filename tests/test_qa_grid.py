# LEF grid check tests

from pathlib import Path

import pytest

from otter_lint.qa import grid
from otter_lint.qa.library import QAError, read_lef, read_sites

from qa_cases import CASES, ROOT, edit, library


def findings(lef, item="case_cell"):
    result = grid.check(library(lef), item)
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
