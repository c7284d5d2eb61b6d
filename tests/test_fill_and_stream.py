# Filler and block stream tests

import importlib.util
import shutil
from pathlib import Path

import pytest

from otter_lint.layout import build

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "library"
FILL = "otter_ncl__fill_1"


@pytest.fixture
def library(tmp_path):
    """A copy of the library with the fill cell only."""
    copy = tmp_path / "library"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(LIBRARY / "template.toml", copy / "template.toml")
    shutil.copytree(LIBRARY / "cells" / "fill", copy / "cells" / "fill")
    return copy


def write_sites(library, value):
    recipe = library / "cells" / "fill" / f"{FILL}.toml"
    lines = [line for line in recipe.read_text().splitlines() if not line.startswith("sites")]
    if value is not None:
        lines.append(f"sites = {value}")
    recipe.write_text("\n".join(lines) + "\n")


def test_fill_is_a_spacer_one_site_wide(library, tmp_path):
    print("building the fill cell")
    _, lef_path = build.build_cell(FILL, library, tmp_path / "out")
    text = lef_path.read_text()
    assert "  CLASS CORE SPACER ;" in text
    assert "  SIZE 0.460 BY 2.380 ;" in text
    assert "ANTENNA" not in text.replace("ANTENNAMODEL", "")
    assert "OBS" not in text


def test_fill_two_sites(library, tmp_path):
    print("building a fill cell two sites wide")
    write_sites(library, 2)
    _, lef_path = build.build_cell(FILL, library, tmp_path / "out")
    assert "  SIZE 0.920 BY 2.380 ;" in lef_path.read_text()


@pytest.mark.parametrize("value", [None, 0, '"1"', 1.5, "true"])
def test_fill_without_whole_sites_writes_nothing(library, tmp_path, value):
    print(f"building the fill cell with sites = {value}")
    write_sites(library, value)
    with pytest.raises(build.BuildError, match="a fill recipe needs 'sites'"):
        build.build_cell(FILL, library, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unknown_kind_is_refused(library, tmp_path):
    recipe = library / "cells" / "fill" / f"{FILL}.toml"
    recipe.write_text(recipe.read_text().replace('kind = "fill"', 'kind = "decap"'))
    with pytest.raises(build.BuildError, match="recipe kind 'decap'"):
        build.build_cell(FILL, library, tmp_path / "out")


def load_stream():
    spec = importlib.util.spec_from_file_location("stream", ROOT / "block" / "fa" / "stream.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_stream_without_def_fails(tmp_path, monkeypatch, capsys):
    print("streaming in a folder with no DEF")
    monkeypatch.chdir(tmp_path)
    assert load_stream().main() == 1
    assert "is missing" in capsys.readouterr().err


def test_stream_reads_macro_names(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO b_cell\n  CLASS CORE ;\nEND b_cell\nMACRO a_cell\nEND a_cell\n")
    assert load_stream().cells_of([str(lef)]) == {"a_cell", "b_cell"}



def test_stream_refuses_a_cell_without_lef(tmp_path, monkeypatch, capsys):
    print("streaming a DEF that places a cell with no LEF")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    files = {
        "kit/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef": "END LIBRARY\n",
        "build/lef/otter_ncl_sites.lef": "END LIBRARY\n",
        "build/lef/otter_ncl__a_1.lef": "MACRO otter_ncl__a_1\nEND otter_ncl__a_1\n",
        "build/block/fa/7_final.def": "COMPONENTS 2 ;\n- u1 otter_ncl__a_1 + PLACED ( 0 0 ) N ;\n- u2 otter_ncl__b_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n",
        "block/fa/layers.map": "",
    }
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    assert load_stream().main() == 1
    assert "no LEF under build/lef for otter_ncl__b_1" in capsys.readouterr().err


def test_stream_reads_components(tmp_path):
    text = "COMPONENTS 2 ;\n- u1 cell_b + PLACED ( 0 0 ) N ;\n- u2 cell_a\n  + PLACED ( 0 0 ) FS ;\nEND COMPONENTS\nPINS 1 ;\n- a0 + NET a0 ;\nEND PINS\n"
    (tmp_path / "block.def").write_text(text)
    assert load_stream().components(str(tmp_path / "block.def")) == {"cell_a", "cell_b"}
