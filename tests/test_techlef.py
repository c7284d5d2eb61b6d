# Technology LEF reader tests

import os
from decimal import Decimal
from pathlib import Path

import pytest

from otter_lint import techlef

from qa_cases import CASES

KIT_TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef",
                    "sky130_fd_sc_hd__nom.tlef")


def test_kit_rules():
    layers = techlef.read(KIT_TECH_LEF)
    print(sorted(layers))
    li1, mcon, met1 = layers["li1"], layers["mcon"], layers["met1"]
    assert li1.track(0) == (Decimal("0.46"), Decimal("0.23")) and li1.direction == "VERTICAL"
    assert met1.track(1) == (Decimal("0.34"), Decimal("0.17")) and met1.direction == "HORIZONTAL"
    assert met1.least_spacing() == Decimal("0.14") and met1.wide_from() == Decimal("3")
    assert li1.least_spacing() == Decimal("0.17") and li1.wide_from() is None
    assert mcon.width == Decimal("0.17") and mcon.least_spacing() == Decimal("0.19")
    assert mcon.below == (0, 0) and mcon.above == (Decimal("0.03"), Decimal("0.06"))
    assert met1.area == Decimal("0.083")


def test_case_skips_properties_and_via_layers():
    assert list(techlef.read(CASES / "case.tlef")) == ["li1", "mcon", "met1"]


def test_plain_spacing_is_read(tmp_path):
    path = tmp_path / "case.tlef"
    path.write_text("LAYER m\n  TYPE ROUTING ;\n  SPACING 0.2 ;\nEND m\n")
    assert techlef.read(path)["m"].spacing == ((0, Decimal("0.2")),)


@pytest.mark.parametrize("text, message", [
    ("LAYER m\n  WIDTH -0.1 ;\nEND m\n", "cannot parse LAYER m WIDTH -0.1"),
    ("LAYER m\n  PITCH 0.1 0.2 0.3 ;\nEND m\n", "cannot parse LAYER m PITCH"),
    ("LAYER m\n  WIDTH 0.1\nEND m\n", "statement with no ';'"),
    ("LAYER m\n  SPACINGTABLE PARALLELRUNLENGTH 0 WIDTH 1 0.2 ;\nEND m\n", "must start at 0"),
    ("LAYER m\n  TYPE CUT ;\nEND m\nLAYER m\n  TYPE CUT ;\nEND m\n", "defined twice"),
    ("UNITS\nEND UNITS\n", "holds no LAYER"),
])
def test_garbled_tech_lef_fails(tmp_path, text, message):
    path = tmp_path / "case.tlef"
    path.write_text(text)
    with pytest.raises(techlef.TechLefError, match=message):
        techlef.read(path)


def test_missing_rule_is_refused():
    layer = techlef.read(CASES / "case.tlef")["li1"]
    with pytest.raises(techlef.TechLefError, match="LAYER li1 has no ABOVE"):
        layer.need("above")


def test_missing_file_fails(tmp_path):
    with pytest.raises(techlef.TechLefError, match="does not exist"):
        techlef.read(tmp_path / "none.tlef")


def test_unended_property_definitions_fail(tmp_path):
    path = tmp_path / "case.tlef"
    path.write_text("PROPERTYDEFINITIONS\n  LAYER LEF58_TYPE STRING ;\nLAYER m\n  TYPE CUT ;\nEND m\n")
    with pytest.raises(techlef.TechLefError, match="PROPERTYDEFINITIONS has no END"):
        techlef.read(path)


def test_kit_vias():
    vias = [via for via in techlef.vias(KIT_TECH_LEF) if via.layers() == {"li1", "mcon", "met1"}]
    assert [via.name for via in vias] == ["L1M1_PR", "L1M1_PR_R", "L1M1_PR_M", "L1M1_PR_MR", "L1M1_PR_C"]
    assert all(via.default for via in vias)
    half = Decimal("0.085")
    assert vias[0].rects == {"mcon": ((-half, -half, half, half),), "li1": ((-half, -half, half, half),),
                             "met1": ((Decimal("-0.145"), Decimal("-0.115"), Decimal("0.145"), Decimal("0.115")),)}


@pytest.mark.parametrize("text, message", [
    ("VIA v DEFAULT\n  LAYER mcon ;\n  RECT 0 0 0.1 ;\nEND v\n", "cannot parse VIA v RECT"),
    ("VIA v DEFAULT\n  LAYER mcon ;\n  RECT 0.1 0 0 0.1 ;\nEND v\n", "cannot parse VIA v RECT"),
    ("VIA v DEFAULT\n  LAYER mcon ;\nEND v\n", "VIA v has a LAYER with no RECT"),
    ("VIA v DEFAULT\n  LAYER mcon ;\n  POLYGON 0 0 1 0 1 1 ;\nEND v\n", "VIA v has POLYGON"),
    ("VIA v DEFAULT\n  LAYER mcon ;\n  RECT 0 0 0.1 0.1 ;\n", "VIA v has no END v"),
])
def test_garbled_via_fails(tmp_path, text, message):
    path = tmp_path / "case.tlef"
    path.write_text(text)
    with pytest.raises(techlef.TechLefError, match=message):
        techlef.vias(path)
