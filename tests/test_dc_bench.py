# Hold and NULL leakage bench tests

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from otter_lint import gates
import otter_lint.bench as bench_package
from otter_lint.bench import dc
from otter_lint.kit import pdk_root
from otter_lint.layout import build
from otter_lint.spice import corners, netlist, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "dc_null_leakage.lib"
TH22 = "otter_ncl__th22_1"
TH22_NULL = 'value : 2.035841e-05;\n            when : "!A&!B";'
TH22_NULL_PW = 0.02035841
AND2 = "sky130_fd_sc_hd__and2_1"
VDD = 1.8
CORNER = "tt_025C_1v80"
FIGURE = re.compile(r"(\w+) = (\S+)")


def figures(output):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, output.splitlines()) if match}


def signoff_file(path, libs, corner=CORNER):
    """A signoff file that gives the locked corner its lib, as signoff/otter_ncl.toml does."""
    lines = ['include = "signoff/otter_ncl.limits.toml"', "", "[[corner]]", f'name = "{corner}"']
    if libs is not None:
        lines.append(f"lib = [{', '.join(json.dumps(str(lib)) for lib in libs)}]")
    path.write_text("\n".join(lines) + "\n")
    return path


def bench(monkeypatch, capsys, cell, header, cells, workdir, kit_netlists, corner=CORNER, libs=(LIBERTY,)):
    print(f"running the dc bench on {cell} at {corner}")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_DIR", workdir),
                        ("SIGNOFF_VDD", VDD), ("SIGNOFF_TEMP", 25), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, str(value))

    # Point the bench at the case Liberty through a signoff file of its own
    monkeypatch.setattr(dc, "CONFIG", signoff_file(Path(workdir).parent / "signoff.toml", libs))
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
    ports = list(gate.inputs) + list(bench_package.SUPPLIES) + [bench_package.OUTPUT]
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


# NULL leakage against the Liberty

def test_null_levels_hold_iq_low():
    levels = dc.null_levels(gates.for_cell("otter_ncl__th34w2_1"))
    print(f"NULL levels of TH34w2: {levels}")
    assert levels == {"A": 0, "B": 0, "C": 0, "D": 0, "IQ": 0}


@pytest.mark.parametrize("liberty_pw, bench_pw, error", [(11.0, 10.0, 10.0), (9.0, 10.0, 10.0), (10.0, 10.0, 0.0)])
def test_error_is_absolute_and_in_percent_of_the_bench(liberty_pw, bench_pw, error):
    print(f"Liberty {liberty_pw} pW, bench {bench_pw} pW: {dc.error_pct(liberty_pw, bench_pw):.6g} %")
    assert dc.error_pct(liberty_pw, bench_pw) == pytest.approx(error)


def test_corner_liberty_comes_from_the_signoff_file():
    assert dc.CONFIG == corners.CONFIG
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        libraries = corners.corner_libraries(corner)
        print(f"{corner}: {', '.join(str(path) for path in libraries)}")
        assert libraries == (corners.REPOSITORY / "build" / "lib" / f"otter_ncl__{corner}.lib",)


def test_lib_merges_with_the_locked_corner(tmp_path):
    config = signoff_file(tmp_path / "signoff.toml", ["build/lib/a.lib", str(LIBERTY)], "ss_100C_1v60")
    libraries = corners.corner_libraries("ss_100C_1v60", config)
    print(f"ss_100C_1v60 of {config.name}: {libraries}")
    assert libraries == (corners.REPOSITORY / "build" / "lib" / "a.lib", LIBERTY)
    with pytest.raises(corners.CornerError, match="unknown corner tt_100C_1v80") as caught:
        corners.corner_libraries("tt_100C_1v80", config)
    print(f"refused as expected: {caught.value}")


def test_lib_given_twice_fails(tmp_path):
    config = signoff_file(tmp_path / "signoff.toml", [str(LIBERTY)])
    config.write_text(config.read_text() + f'\n[[corner]]\nname = "{CORNER}"\nlib = ["b.lib"]\n')
    with pytest.raises(corners.CornerError, match="gives lib a second time") as caught:
        corners.corner_libraries(CORNER, config)
    print(f"refused as expected: {caught.value}")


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
    with pytest.raises(dc.PortError, match="the bench expects"):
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


def case_edited(tmp_path, old, new, name="edited.lib"):
    """A copy of the case Liberty with one piece of text replaced, which must be there once."""
    content = LIBERTY.read_text()
    assert content.count(old) == 1, f"{old!r} is not in {LIBERTY.name} exactly once"
    path = tmp_path / name
    path.write_text(content.replace(old, new))
    return path


def second_copy(tmp_path):
    shutil.copy(LIBERTY, tmp_path / "copy.lib")
    return (LIBERTY, tmp_path / "copy.lib")


# Name: (lib list of the corner, part of the message)
LIBERTY_FAULTS = {
    "missing Liberty": (lambda tmp: (tmp / "absent.lib",), "absent.lib cannot be read"),
    "garbled Liberty": (lambda tmp: (case_edited(tmp, 'cell ("otter_ncl__th23_1") {', 'cell ("otter_ncl__th23_1") {{'),),
                        "cannot be parsed"),
    "cell missing": (lambda tmp: (case_edited(tmp, f'cell ("{TH22}")', 'cell ("otter_ncl__th99_1")'),),
                     f"cell {TH22} is in no Liberty of the corner"),
    "no NULL state": (lambda tmp: (case_edited(tmp, TH22_NULL, 'value : 2.035841e-05;\n            when : "!A&B";'),),
                      f"the Liberty has no NULL state for {TH22}"),
    "two groups at NULL": (lambda tmp: (case_edited(tmp, TH22_NULL, TH22_NULL + '\n        }\n        leakage_power () {\n'
                                                    '            value : 1;\n            when : "!A";'),),
                           "2 leakage_power groups at NULL (!A&!B, !A), not one"),
    "juxtaposed when": (lambda tmp: (case_edited(tmp, '"A&!B&IQ"', "\"A'B'&IQ\""),),
                        f"cell {TH22}: expression \"A'B'&IQ\": 'B' at character 2 follows an operand with no operator"),
    "garbled when": (lambda tmp: (case_edited(tmp, '"A&B";', '"A&&B";'),), f"cell {TH22}: expression 'A&&B'"),
    "group with no when": (lambda tmp: (case_edited(tmp, TH22_NULL, "value : 2.035841e-05;"),),
                           "leakage_power group with no when"),
    "zero at NULL": (lambda tmp: (case_edited(tmp, TH22_NULL, TH22_NULL.replace("2.035841e-05", "0")),),
                     "0 pW at NULL (!A&!B), which is no leakage"),
    "negative at NULL": (lambda tmp: (case_edited(tmp, TH22_NULL, TH22_NULL.replace("2.035841e-05", "-2.035841e-05")),),
                         "-0.02036 pW at NULL (!A&!B), which is no leakage"),
    "unknown power unit": (lambda tmp: (case_edited(tmp, '"1nW"', '"1nA"'),), "leakage_power_unit '1nA'"),
    "cell in two files": (second_copy, f"cell {TH22} is in 2 Liberty files of the corner"),
    "corner with no lib": (lambda tmp: None, f"give corner {CORNER} no lib"),
    "empty lib list": (lambda tmp: (), f"corner {CORNER} must name its lib"),
}


@pytest.mark.parametrize("name", LIBERTY_FAULTS)
def test_liberty_fault_fails_before_ngspice(tmp_path, monkeypatch, capsys, name):
    libs, says = LIBERTY_FAULTS[name]
    header, cells = written(tmp_path)
    started = []

    # Refuse ngspice, with an error that the bench does not catch
    def launch(deck):
        started.append(deck)
        raise AssertionError(f"ngspice started on {deck}")
    monkeypatch.setattr(runner, "launch", launch)

    status, output = bench(monkeypatch, capsys, TH22, header, cells, tmp_path / "run", tmp_path, libs=libs(tmp_path))
    failed = [line for line in output.splitlines() if line.startswith(f"dc {TH22}: FAILED: ")]
    assert status == 1 and len(failed) == 1 and "=" not in failed[0]
    assert says in failed[0], failed[0]
    assert not figures(output) and not started and not (tmp_path / "run" / f"{dc.DECK}.cir").exists()
    print(f"{name}: failed before ngspice as expected")


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    # A device model that no header defines
    header, cells = written(tmp_path, cells=SUBCKT.replace("otter_ncl__th22_1", "otter_ncl__th34w2_1").replace("B VGND", "B C D VGND"))
    status, output = bench(monkeypatch, capsys, "otter_ncl__th34w2_1", header, cells, tmp_path / "run", tmp_path)
    assert status == 1
    assert "FAILED: ngspice exited 1" in output and "unknown subckt" in output
    assert not figures(output)


# Whole runs with ngspice stood in for

def settled_run(cell, null_pw):
    """A stand-in for runner.run whose values hold every state and draw null_pw at NULL."""
    cases = dc.states(gates.for_cell(cell))
    values = {"time[last]": dc.WINDOW_US * 1e-6, "v(release)[last]": 0.0,
              "i(vnull_pwr)": -null_pw * 1e-12 / VDD, "i(vnull_pb)": 0.0}
    for k, state in enumerate(cases):
        x = VDD * state.expected
        values |= {f"v(s{k}_x)[last]": x, f"late_s{k}_x": x, f"v(s{k}_xb)[last]": VDD - x, f"late_s{k}_xb": VDD - x}

    def run(text, folder, name, expected):
        assert sorted(expected) == sorted(values)
        return runner.Session(Path(folder) / f"{name}.cir", Path(folder) / f"{name}.log", dict(values), 0.0, 0.0)
    return run


# Liberty against the bench's figure, and whether a max 10 row passes
MARGIN_CASES = [(1.1001, False), (0.8999, False), (1.0999, True), (0.9001, True)]


@pytest.mark.parametrize("ratio, within", MARGIN_CASES)
def test_error_just_past_ten_percent(tmp_path, monkeypatch, capsys, ratio, within):
    cell, bench_pw = "otter_ncl__th34w2_1", 0.025
    liberty_nw = f"{bench_pw * ratio / 1000:.10g}"
    libs = (case_edited(tmp_path, "value : 2.280935e-05;", f"value : {liberty_nw};"),)
    header, cells = written(tmp_path, cells=SUBCKT.replace(TH22, cell).replace("B VGND", "B C D VGND"))
    monkeypatch.setattr(runner, "run", settled_run(cell, bench_pw))

    status, output = bench(monkeypatch, capsys, cell, header, cells, tmp_path / "run", tmp_path, libs=libs)
    values = figures(output)
    assert status == 0 and values["state_failures"] == 0
    assert values["null_leakage_pw"] == pytest.approx(bench_pw, rel=1e-6)
    assert values["null_leakage_liberty_pw"] == pytest.approx(bench_pw * ratio, rel=1e-6)
    assert values["null_leakage_error_pct"] == pytest.approx(abs(ratio - 1) * 100, rel=1e-4)
    assert (values["null_leakage_error_pct"] <= 10) is within
    print(f"Liberty at {ratio:.4f} of the bench: error {values['null_leakage_error_pct']:.6g} %, "
          f"{'within' if within else 'past'} 10 %")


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

    # Check the comparison with the case Liberty's NULL group
    print(f"NULL leakage: case Liberty {values['null_leakage_liberty_pw']:.6g} pW, "
          f"{values['null_leakage_error_pct']:.6g} % from the bench")
    assert values["null_leakage_liberty_pw"] == pytest.approx(TH22_NULL_PW, rel=1e-6)
    assert values["null_leakage_error_pct"] == pytest.approx(
        abs(TH22_NULL_PW - values["null_leakage_pw"]) / values["null_leakage_pw"] * 100, rel=1e-4, abs=1e-4)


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
