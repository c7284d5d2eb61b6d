# Block simulation tests

import tomllib
from pathlib import Path

import pytest

from otter_lint import blocksim

REPOSITORY = Path(__file__).resolve().parents[1]
FA = REPOSITORY / "block" / "fa" / "fa.v"
CASES = REPOSITORY / "tests" / "cases"
PASS = "fa_tb: PASS 8 of 8 operations"

PLANTED = tomllib.loads((CASES / "fa_planted.toml").read_text())


class PlantError(AssertionError):
    pass


def planted(name, folder):
    """fa.v with the case's lines replaced, written to folder; every old line must occur exactly once."""
    case = PLANTED[name]
    if len(case["old"]) != len(case["new"]):
        raise PlantError(f"{name}: {len(case['old'])} old lines against {len(case['new'])} new ones")
    text = FA.read_text()
    for old, new in zip(case["old"], case["new"]):
        if text.count(old) != 1:
            raise PlantError(f"{name}: {old!r} occurs {text.count(old)} times in fa.v, not once")
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.v"
    netlist.write_text(f"// {name}: deliberate test case, {case['says']}\n" + text)
    return netlist


def simulate(netlist, workdir, capsys):
    status = blocksim.main(netlist, workdir)
    output = capsys.readouterr().out
    last = output.splitlines()[-1] if output else ""
    print(f"{Path(netlist).name}: status {status}, {last}")
    return status, output


def test_fa_passes(tmp_path, capsys):
    status, output = simulate(FA, tmp_path / "fa", capsys)
    assert status == 0
    assert PASS in output.splitlines()
    assert output.splitlines()[-1] == "block-sim fa.v: PASS"


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_case_fails(name, tmp_path, capsys):
    print(f"{name}: {PLANTED[name]['says']}")
    netlist = planted(name, tmp_path / "cases")
    status, output = simulate(netlist, tmp_path / name, capsys)
    assert status == 1
    assert any(line.startswith(PLANTED[name]["fails"]) for line in output.splitlines()), output[-2000:]
    assert output.splitlines()[-1].startswith(f"block-sim {name}.v: FAIL fa_tb: FAIL")


def test_planted_line_not_in_fa_is_refused(tmp_path, monkeypatch):
    case = dict(PLANTED["fa_ack_swapped"], old=["otter_ncl__th22_1 reg_co9 (.A(carry1), .B(kib), .X(co9));"])
    monkeypatch.setitem(PLANTED, "fa_ack_swapped", case)
    with pytest.raises(PlantError, match="occurs 0 times in fa.v"):
        planted("fa_ack_swapped", tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    status, output = simulate(tmp_path / "absent.v", tmp_path / "run", capsys)
    assert status == 1
    assert "absent.v not found" in output


def test_broken_netlist_fails(tmp_path, capsys):
    # Drop the endmodule
    netlist = tmp_path / "fa_broken.v"
    netlist.write_text(FA.read_text().replace("endmodule", ""))

    status, output = simulate(netlist, tmp_path / "run", capsys)
    assert status == 1
    assert "iverilog exited" in output
    assert not (tmp_path / "run" / "fa_tb.vvp").exists()


def test_unknown_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "fa_unknown_cell.v"
    netlist.write_text(FA.read_text().replace("otter_ncl__th23_1 carry_1", "otter_ncl__th33_1 carry_1"))

    status, output = simulate(netlist, tmp_path / "run", capsys)
    assert status == 1
    assert "iverilog exited" in output


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, output = simulate(FA, tmp_path / "run", capsys)
    assert status == 1
    assert "iverilog not found" in output


def test_hung_simulation_fails(tmp_path, capsys, monkeypatch):
    # Spin forever inside one time step
    netlist = tmp_path / "fa_spin.v"
    spin = "    reg spin;\n    initial #1 spin = 1'b0;\n    always @(spin) spin <= ~spin;\n\nendmodule"
    netlist.write_text(FA.read_text().replace("endmodule", spin))
    monkeypatch.setattr(blocksim, "TIMEOUT_S", 2)

    status, output = simulate(netlist, tmp_path / "run", capsys)
    assert status == 1
    assert "vvp was stopped after the 2 s guard" in output


def test_result_line_parser():
    progress = "fa_tb: operation 8 of 8: A=1 B=1 Ci=1 gives S=1 Co=1, ok\n"
    finish = "fa_tb.v:150: $finish called at 50000 (1ps)\n"

    # Accept a PASS over all operations and exit 0
    assert blocksim.verdict(progress + PASS + "\n" + finish, 0) is None
    print("PASS 8 of 8 with exit 0 accepted")

    # Refuse everything else
    refused = {
        "no output": ("", 0),
        "progress only": (progress + finish, 0),
        "garbled": (progress + "fa_tb: PASS 8 of 8 operation\n", 0),
        "trailing text": (progress + PASS + " and more\n", 0),
        "progress after the result": (PASS + "\n" + progress, 0),
        "fewer operations": ("fa_tb: PASS 7 of 8 operations\n", 0),
        "fewer planned": ("fa_tb: PASS 7 of 7 operations\n", 0),
        "failure": ("fa_tb: FAIL operation 3 DATA wave did not complete\n", 1),
        "empty failure": ("fa_tb: FAIL \n", 1),
        "nonzero exit": (PASS + "\n", 1),
    }
    for name, (transcript, returncode) in refused.items():
        reason = blocksim.verdict(transcript, returncode)
        print(f"{name}: {reason}")
        assert reason is not None, name

    with pytest.raises(blocksim.BlockSimError, match="no fa_tb result line"):
        blocksim.result_line(progress.replace("fa_tb", "tb") + finish)
    with pytest.raises(blocksim.BlockSimError, match="unparsed"):
        blocksim.result_line("fa_tb: PASS eight of 8 operations\n")
