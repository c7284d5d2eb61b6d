# Hold and NULL leakage bench tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from otter_lint import gates
from otter_lint.bench import dc
from otter_lint.kit import pdk_root
from otter_lint.layout import build
from otter_lint.spice import netlist, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TH22 = "otter_ncl__th22_1"
AND2 = "sky130_fd_sc_hd__and2_1"
VDD = 1.8
CORNER = "tt_025C_1v80"
FIGURE = re.compile(r"(\w+) = (\S+)")


def figures(output):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, output.splitlines()) if match}


def bench(monkeypatch, capsys, cell, header, cells, workdir, kit_netlists, corner=CORNER):
    print(f"running the dc bench on {cell} at {corner}")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", workdir),
                        ("SIGNOFF_VDD", VDD), ("SIGNOFF_TEMP", 25), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, str(value))
    status = dc.main([cell, "--kit-netlists", str(kit_netlists)])
    output = capsys.readouterr().out
    print(output)
    return status, output


# States

@pytest.mark.parametrize("cell, total, held", [
    ("otter_ncl__th22_1", 8, 4),
    ("otter_ncl__th23_1", 16, 6),
    ("otter_ncl__th34w2_1", 32, 14),
])
def test_state_counts(cell, total, held):
    cases = dc.states(gates.for_cell(cell))
    print(f"{cell}: {len(cases)} states, {sum(case.held for case in cases)} held")
    assert len(cases) == total
    assert sum(case.held for case in cases) == held
    assert all(case.expected == case.start for case in cases if case.held)


def test_th34w2_weight_on_a():
    cases = dc.states(gates.for_cell("otter_ncl__th34w2_1"))
    expected = {case.vector: case.expected for case in cases if not case.held}
    held = {case.vector for case in cases if case.held}

    # A alone and two of B C D hold, A with one more input or B C D sets
    assert (1, 0, 0, 0) in held and (0, 1, 1, 0) in held
    assert expected[(1, 0, 0, 1)] == 1 and expected[(0, 1, 1, 1)] == 1
    assert expected[(0, 0, 0, 0)] == 0


# Pass and fail just past 10% of VDD

RAILS = [
    # state expected X, X, xb, passes
    (1, 1.62 + 0.001, 0.0, True),
    (1, 1.62 - 0.001, 0.0, False),
    (1, 1.8, 0.18 - 0.001, True),
    (1, 1.8, 0.18 + 0.001, False),
    (0, 0.18 - 0.001, 1.8, True),
    (0, 0.18 + 0.001, 1.8, False),
    (0, 0.0, 1.62 + 0.001, True),
    (0, 0.0, 1.62 - 0.001, False),
]


@pytest.mark.parametrize("expected, x, xb, passes", RAILS)
def test_hold_decision_at_the_margin(expected, x, xb, passes):
    state = dc.State((1, 0), expected, expected, True)
    print(f"X expected {expected}: X {x:.3f} V, xb {xb:.3f} V, passes {passes}")
    assert dc.holds(state, x, xb, VDD) is passes


# ngspice output

NAMES = ["time[last]", "v(release)[last]", "v(s0_x)[last]", "v(s0_xb)[last]", "late_s0_x", "late_s0_xb",
         "i(vnull_pwr)", "i(vnull_pb)"]
LOG = """Note: Compatibility modes selected: hs a

Circuit: * otter_ncl__th22_1 hold and null leakage at tt_025c_1v80

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 612
late_s0_x           =  1.800000e+00
late_s0_xb          =  3.829700e-06
time[last] = 3.000000e-05
v(release)[last] = 0.000000e+00
v(s0_x)[last] = 1.800000e+00
v(s0_xb)[last] = 3.829718e-06
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
i(vnull_pwr) = -1.89103e-14
i(vnull_pb) = -3.05311e-16
Note: Simulation executed from .control section
"""


def read_values(log):
    return runner.parse(log, NAMES, "dc.cir")


def test_values_read():
    values = read_values(LOG)
    assert values["v(s0_xb)[last]"] == pytest.approx(3.829718e-06)
    assert dc.leakage_pw(values, "null", VDD) == pytest.approx(VDD * (1.89103e-14 + 3.05311e-16) * 1e12)


def test_deck_prints_every_name_once():
    gate = gates.for_cell("otter_ncl__th34w2_1")
    cases = dc.states(gate)
    ports = list(gate.inputs) + list(dc.SUPPLIES) + [dc.OUTPUT]
    text = dc.deck("otter_ncl__th34w2_1", gate, cases, VDD, ("h", "n", "p", None), ports, [], "case")
    wanted = dc.names(gate, cases)
    print(f"{len(wanted)} names for {len(cases)} states")
    assert len(wanted) == len(set(wanted)) == 2 + 4 * len(cases) + 2
    assert "i(vkit_pwr)" not in wanted and "xkit" not in text


@pytest.mark.parametrize("end, release", [(2.9e-05, 0.0), (3.0e-05, 0.25), (3.1e-05, 0.0)])
def test_unfinished_release_fails(end, release):
    values = read_values(LOG.replace("time[last] = 3.000000e-05", f"time[last] = {end}").replace(
        "v(release)[last] = 0.0", f"v(release)[last] = {release}"))
    with pytest.raises(dc.DcBenchError, match="hold transient ended") as caught:
        dc.check_release(values)
    print(caught.value)


@pytest.mark.parametrize("late, settled", [(1.800000 - 0.0179, True), (1.800000 - 0.0181, False),
                                           (1.800000 + 0.0179, True), (1.800000 + 0.0181, False)])
def test_state_still_moving_is_undecided(late, settled):
    values = read_values(LOG.replace("late_s0_x           =  1.800000e+00", f"late_s0_x = {late:.6e}"))
    cases = [dc.State((1, 0), 1, 1, True)]
    if settled:
        dc.check_settled(values, cases, VDD)
        print(f"X at {late:.4f} V late and 1.8 V at the end counts as settled")
        return
    with pytest.raises(dc.DcBenchError, match="still moved") as caught:
        dc.check_settled(values, cases, VDD)
    print(f"refused as expected: {caught.value}")


def test_finished_release_passes():
    dc.check_release(read_values(LOG))


# Netlists

SUBCKT = (CASES / "th22_two_devices.spice").read_text()


def flat(tmp_path, text, cell=TH22):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return netlist.flat(path, cell)


def test_probe_copy_adds_xb(tmp_path):
    ports, body = flat(tmp_path, SUBCKT)
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    copy = netlist.probe_copy(TH22, ports, body)
    print(copy)
    assert ".subckt otter_ncl__th22_1_xb A B VGND VNB VPB VPWR X xb\n" in copy
    assert copy.count("\nX") == 2


def test_netlist_without_xb_fails(tmp_path):
    ports, body = flat(tmp_path, SUBCKT.replace("xb", "inner"))
    with pytest.raises(netlist.NetlistError, match="no net xb"):
        netlist.probe_copy(TH22, ports, body)


def test_wrong_ports_fail(tmp_path):
    ports, _ = flat(tmp_path, SUBCKT.replace("+ VPB", "+ C VPB"))
    with pytest.raises(dc.DcBenchError, match="the bench expects"):
        dc.check_ports(TH22, ports, gates.for_cell(TH22).inputs)


# Whole runs that must fail before or in ngspice

HEADER = "* tt_025C_1v80\n.option seed=1 gmin=1e-18\n.temp 25\n.param vdd=1.8\n"


def written(tmp_path, header=HEADER, cells=SUBCKT):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    return tmp_path / "header.spice", tmp_path / "cells.spice"


def test_header_without_gmin_fails(tmp_path, monkeypatch, capsys):
    header, cells = written(tmp_path, HEADER.replace(" gmin=1e-18", ""))
    status, output = bench(monkeypatch, capsys, TH22, header, cells, tmp_path / "run", tmp_path)
    assert status == 1
    assert "sets no gmin" in output and not figures(output)


@pytest.mark.parametrize("corner, first, says", [
    ("nosuch_corner", "* tt_025C_1v80", "unknown corner nosuch_corner"),
    (CORNER, "* ss_100C_1v60", "begins '* ss_100C_1v60'"),
])
def test_corner_that_is_not_the_table_fails(tmp_path, monkeypatch, capsys, corner, first, says):
    header, cells = written(tmp_path, HEADER.replace("* tt_025C_1v80", first))
    status, output = bench(monkeypatch, capsys, TH22, header, cells, tmp_path / "run", tmp_path, corner)
    assert status == 1
    assert says in output and not figures(output)


def test_missing_kit_netlist_fails(tmp_path, monkeypatch, capsys):
    header, cells = written(tmp_path)
    status, output = bench(monkeypatch, capsys, TH22, header, cells, tmp_path / "run", tmp_path / "nokit")
    assert status == 1
    assert f"kit netlist {tmp_path / 'nokit' / AND2}.spice not found" in output


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    # A device model that no header defines
    header, cells = written(tmp_path, cells=SUBCKT.replace("otter_ncl__th22_1", "otter_ncl__th34w2_1").replace("B VGND", "B C D VGND"))
    status, output = bench(monkeypatch, capsys, "otter_ncl__th34w2_1", header, cells, tmp_path / "run", tmp_path)
    assert status == 1
    assert "FAILED: ngspice exited 1" in output and "unknown subckt" in output
    assert not figures(output)


# Real TH22, extracted by signoff at tt

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """A scratch project root with TH22 drawn from the library and TH22 and and2_1 extracted."""
    root = tmp_path_factory.mktemp("extract")
    print(f"building {TH22} and extracting it with {AND2} under {root}")
    build.build_cell(TH22, ROOT / "library", root / "build")
    (root / "signoff").mkdir()
    for name in ("otter_ncl.toml", "otter_ncl.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    (root / "library").symlink_to(ROOT / "library")
    result = subprocess.run(["signoff", "extract", "signoff/otter_ncl.toml", TH22, AND2],
                            cwd=root, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0

    # Write the tt section of the combined models as plain includes, which ngspice reads in a fraction
    # of the time that it takes for the same section through .lib
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    section = text[text.index("\n.lib tt\n") + 9:text.index("\n.endl tt\n")]
    lines = [f".include {combined / line.split()[1]}" if line.startswith(".include") else line for line in section.splitlines()]
    header = root / "header.spice"
    header.write_text("\n".join(["* tt_025C_1v80"] + lines + [".option seed=1 gmin=1e-18", ".temp 25", ".param vdd=1.8", ""]))
    return root, header


def test_th22_holds_at_tt(extracted, tmp_path, monkeypatch, capsys):
    root, header = extracted
    cells = root / "build" / "extracted" / f"{TH22}.spice"
    status, output = bench(monkeypatch, capsys, TH22, header, cells, tmp_path / "run", root / "build" / "extracted")
    assert status == 0
    values = figures(output)
    assert values["state_failures"] == 0 and values["hold_states"] == 4
    assert values["null_leakage_ratio"] == pytest.approx(values["null_leakage_pw"] / values["kit_null_leakage_pw"], rel=1e-4)

    # Check the NULL leakage with a plain deck, VPWR and VPB on one source
    ports = netlist.flat(cells, TH22)[0]
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    print("running a plain deck of TH22 at NULL")
    plain = runner.run(
        f"* TH22 at NULL\n.include {header}\n.include {cells}\nvdd vdd 0 {VDD}\n"
        f"xnull 0 0 0 0 vdd vdd x {TH22}\n.control\nset num_threads=1\nop\nprint i(vdd)\n.endc\n.end\n",
        tmp_path / "plain", "plain", ["i(vdd)"],
    )
    plain_pw = -VDD * plain.values["i(vdd)"] * 1e12
    print(f"NULL leakage: bench {values['null_leakage_pw']:.6g} pW, plain deck {plain_pw:.6g} pW")
    assert values["null_leakage_pw"] == pytest.approx(plain_pw, rel=0.01)


def test_th22_without_hold_nfet_fails_at_tt(extracted, tmp_path, monkeypatch, capsys):
    root, header = extracted
    text = (root / "build" / "extracted" / f"{TH22}.spice").read_text()

    # Cut the nfet gated by X between xb and h1, found by its nets
    cut = [line for line in text.splitlines()
           if line.startswith("X") and "nfet" in line and line.split()[2] == "X" and {*line.split()[1:4:2]} == {"xb", "h1"}]
    assert len(cut) == 1
    cells = tmp_path / "cut.spice"
    cells.write_text(text.replace(cut[0] + "\n", ""))

    status, output = bench(monkeypatch, capsys, TH22, header, cells, tmp_path / "run", root / "build" / "extracted")
    assert status == 0
    assert figures(output)["state_failures"] == 2
    assert "state: FAIL A0 B1 from X1 (hold): X 0.00 V, xb 1.80 V" in output
    assert "state: FAIL A1 B0 from X1 (hold): X 0.00 V, xb 1.80 V" in output


def test_th34w2_keeps_its_starting_states(extracted, tmp_path, monkeypatch, capsys):
    _, header = extracted
    cells = CASES / "dc_th34w2_gmin_stepping.spice"
    status, output = bench(monkeypatch, capsys, "otter_ncl__th34w2_1", header, cells, tmp_path / "run", tmp_path)
    assert status == 0
    assert figures(output)["state_failures"] == 0 and figures(output)["hold_states"] == 14
