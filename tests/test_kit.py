# PDK kit file tests

from pathlib import Path

import pytest

from otter_lint.kit import KitError, check_kit, manufacturing_grid, pdk_root, tech_lef
from otter_lint.template import load

REPOSITORY = Path(__file__).resolve().parents[1]
TEMPLATE = REPOSITORY / "library" / "template.toml"


@pytest.fixture
def template():
    return load(TEMPLATE)


def tech_lef_copy(tmp_path, template, old, new):
    text = tech_lef(template).read_text()
    assert text.count(old) == 1, f"expected exactly one {old!r} in the tech LEF"
    path = tmp_path / "copy.tlef"
    path.write_text(text.replace(old, new))
    return path


# Kit names

def test_unknown_kit_fails():
    with pytest.raises(KitError, match=r"kit 'nokit' is not installed under \$PDK_ROOT") as caught:
        check_kit("nokit")
    print(f"refused as expected: {caught.value}")


def test_template_kit_installed(template):
    kit = check_kit(template.kit.pdk)
    print(f"kit {template.kit.pdk} found at {kit}")
    assert kit.name == "sky130A"
    assert (kit / "libs.tech").is_dir()


def test_kit_name_with_path_fails():
    with pytest.raises(KitError, match="sky130A/libs.tech"):
        check_kit("sky130A/libs.tech")


# Tech LEF grid

def test_tech_lef_grid_matches_template(template):
    path = tech_lef(template)
    grid = manufacturing_grid(path)
    print(f"{path.name}: MANUFACTURINGGRID {grid}")
    assert grid == pytest.approx(0.005, abs=1e-9)
    assert grid == pytest.approx(template.kit.grid, abs=1e-9)


def test_grid_statement_missing(tmp_path, template):
    path = tech_lef_copy(tmp_path, template, "MANUFACTURINGGRID 0.005 ;", "")
    with pytest.raises(KitError, match="no MANUFACTURINGGRID") as caught:
        manufacturing_grid(path)
    print(f"refused as expected: {caught.value}")


def test_grid_statement_commented_out(tmp_path, template):
    path = tech_lef_copy(tmp_path, template, "MANUFACTURINGGRID 0.005 ;", "# MANUFACTURINGGRID 0.005 ;")
    with pytest.raises(KitError, match="no MANUFACTURINGGRID"):
        manufacturing_grid(path)


def test_grid_statement_garbled(tmp_path, template):
    path = tech_lef_copy(tmp_path, template, "MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.005um ;")
    with pytest.raises(KitError, match="cannot parse"):
        manufacturing_grid(path)


@pytest.mark.parametrize("value", ["0", "-0.005"])
def test_grid_statement_not_positive(tmp_path, template, value):
    path = tech_lef_copy(tmp_path, template, "MANUFACTURINGGRID 0.005 ;", f"MANUFACTURINGGRID {value} ;")
    with pytest.raises(KitError, match="cannot parse"):
        manufacturing_grid(path)


def test_grid_statement_without_value(tmp_path, template):
    path = tech_lef_copy(tmp_path, template, "MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID ;")
    with pytest.raises(KitError, match="cannot parse"):
        manufacturing_grid(path)


def test_grid_statement_twice(tmp_path, template):
    path = tech_lef_copy(
        tmp_path, template, "MANUFACTURINGGRID 0.005 ;", "MANUFACTURINGGRID 0.005 ;\nMANUFACTURINGGRID 0.001 ;"
    )
    with pytest.raises(KitError, match="more than one"):
        manufacturing_grid(path)


def test_tech_lef_file_missing(tmp_path):
    with pytest.raises(KitError, match="absent.tlef"):
        manufacturing_grid(tmp_path / "absent.tlef")


def test_tech_lef_absent_under_root(tmp_path, monkeypatch, template):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nom.tlef") as caught:
        tech_lef(template)
    print(f"refused as expected: {caught.value}")


# PDK_ROOT

def test_pdk_root_unset(monkeypatch, template):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for call in (pdk_root, lambda: check_kit("sky130A"), lambda: tech_lef(template)):
        with pytest.raises(KitError, match="PDK_ROOT is not set"):
            call()
    print("PDK_ROOT unset is refused")


def test_pdk_root_not_a_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="is not a folder"):
        pdk_root()
