# Characteriser tests on gates without hysteresis

import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import fake_ngspice as fake
from otter_lint import cli, gates
from otter_lint.characterise import bench, delay, energy, grid as grids, leakage, liberty, session
from otter_lint.characterise import run as command
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.kit import pdk_root
from otter_lint.spice import corners

ROOT = Path(__file__).resolve().parents[1]
KIT = pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIB = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CONFIG = ROOT / "signoff" / "kit_models.toml"
AND2 = gates.KIT_GATES["and2"]
MAJ3 = gates.KIT_GATES["maj3"]
TH22 = gates.GATES["th22"]
CORNER = "tt_025C_1v80"
VDD = 1.8
WHERE = f"maj3 at {CORNER}"


def refused(call, *args, match):
    with pytest.raises(CharacteriseError, match=match) as caught:
        call(*args)
    print(f"refused as expected: {caught.value}")
    return caught.value


# Gate facts

def kit_function(cell):
    """The kit's own function of X for a cell, read from its tt Liberty."""
    text = KIT_LIB.read_text()
    start = text.index(f'cell ("{cell}")')
    found = re.search(r'function : "([^"]+)"', text[start:])
    return found[1]


def evaluate(function, inputs, vector):
    expression = function.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return int(eval(expression, {}, dict(zip(inputs, map(bool, vector)))))


@pytest.mark.parametrize("family, cell, function", [
    ("and2", "sky130_fd_sc_hd__and2_1", "(A&B)"),
    ("and3", "sky130_fd_sc_hd__and3_1", "(A&B&C)"),
    ("maj3", "sky130_fd_sc_hd__maj3_1", "(A&B)|(A&C)|(B&C)"),
])
def test_kit_gates_are_the_kit_functions(family, cell, function):
    gate = gates.for_cell(cell)
    kit = kit_function(cell)
    print(f"{cell}: X = {gate.function()} here, {kit} in the kit's Liberty")
    assert gate is gates.KIT_GATES[family] and not gate.hysteresis
    assert gate.function() == function
    for vector in gate.vectors():
        assert gate.next(vector, 0) == gate.next(vector, 1) == evaluate(kit, gate.inputs, vector), vector


def test_kit_gate_holds_no_state():
    for gate in gates.KIT_GATES.values():
        states = gate.states()
        print(f"{gate.family}: {len(states)} states, none held")
        assert len(states) == 2 ** len(gate.inputs)
        assert not any(gate.holds(vector) for vector in gate.vectors())


def test_fall_sides():
    for gate in list(gates.KIT_GATES.values()) + list(gates.GATES.values()):
        for pin in gate.inputs:
            falls = gate.fall_sides(pin)
            print(f"{gate.family} {pin}: falls from {falls}")
            if gate.hysteresis:
                assert falls == [(0,) * len(gate.inputs)]
            else:
                assert falls == gate.rise_sides(pin)


def test_function_of_a_gate_with_hysteresis_is_refused():
    with pytest.raises(gates.GateError, match="holds its state") as caught:
        TH22.function()
    print(f"refused as expected: {caught.value}")


# Arc runs

def test_every_kit_run_falls_from_its_own_side():
    runs = delay.runs(MAJ3, grids.trimmed(1, 1), VDD)
    for run in runs:
        print(f"{run.name}: rises from {run.vector}, falls from {run.fall_vector}")
        assert "fall" in run.times and run.fall_vector == run.vector

        # Check that only the pin moves after the rise
        for name, wave in run.waves.items():
            moves = [time for time, _ in wave.points[1:]]
            assert all(time < run.times["drop"] for time in moves) or name == run.pin


def test_gate_runs_keep_one_fall_a_pin():
    runs = delay.runs(TH22, grids.trimmed(1, 1), VDD)
    falling = [run.name for run in runs if "fall" in run.times]
    print(f"TH22 runs with a fall: {falling}")
    assert len(falling) == len(TH22.inputs)


def maj3_values(order):
    """Rise and fall figures of MAJ3, side 0 the slower at slew 0 and side 1 at slew 1, or the other way."""
    grid = grids.trimmed(2, 1)
    runs = delay.runs(MAJ3, grid, VDD)
    values = {}
    for run in runs:
        number = MAJ3.rise_sides(run.pin).index(run.vector)
        slower = (number == run.slew) == (order == "first")
        values |= {f"{run.name}_x_before": 0.0, f"{run.name}_x_risen": VDD,
                   f"{run.name}_x_held": VDD, f"{run.name}_x_fallen": 0.0,
                   f"{run.name}_rise_delay": 1e-10, f"{run.name}_rise_slew": 5e-11,
                   f"{run.name}_fall_delay": (3e-10 if slower else 2e-10),
                   f"{run.name}_fall_slew": (6e-11 if slower else 4e-11)}
    return grid, runs, values


@pytest.mark.parametrize("order", ["first", "second"])
def test_fall_takes_the_slowest_side(order):
    grid, runs, values = maj3_values(order)
    tables = delay.tables(MAJ3, grid, runs, values, VDD, WHERE)
    for pin in MAJ3.inputs:
        for i, j in grid.points():
            print(f"{order} side slower at slew 0: {pin} at {i},{j}: cell_fall {tables[pin]['cell_fall'][i][j]:.3f} ns, "
                  f"fall_transition {tables[pin]['fall_transition'][i][j]:.3f} ns")
            assert tables[pin]["cell_fall"][i][j] == pytest.approx(0.3)
            assert tables[pin]["fall_transition"][i][j] == pytest.approx(0.06)


@pytest.mark.parametrize("order", ["first", "second"])
def test_fall_energy_takes_the_larger_side(order):
    grid, runs, values = maj3_values(order)
    for run in runs:
        energy.add_arc_measures(run)
    leak = {(vector, state): 0.0 for vector, state in MAJ3.states()}

    # Draw more on the fall of the slower side
    for run in runs:
        number = MAJ3.rise_sides(run.pin).index(run.vector)
        larger = (number == run.slew) == (order == "first")
        for edge, energy_pj in (("rise", 0.03), ("fall", 0.02 if larger else 0.01)):
            charge = -energy_pj * 1e-12 / VDD
            values |= {f"{run.name}_q_{edge}_vpwr": charge, f"{run.name}_q_{edge}_vpb": 0.0}
    tables = energy.arc_tables(MAJ3, grid, runs, values, VDD, leak, WHERE)
    half_cv2 = 0.5 * grid.loads_pf[0] * VDD ** 2
    for pin in MAJ3.inputs:
        for i, j in grid.points():
            print(f"{order}: {pin} at {i},{j}: fall_power {tables[pin]['fall_power'][i][j]:.5f} pJ")
            assert tables[pin]["fall_power"][i][j] == pytest.approx(0.02 - half_cv2)


def test_fall_energy_reads_the_leakage_of_the_raised_fall_side():
    grid = grids.trimmed(1, 1)
    runs = delay.runs(MAJ3, grid, VDD)
    values = {}
    for run in runs:
        energy.add_arc_measures(run)
        values |= {f"{run.name}_q_{edge}_{supply}": 0.0 for edge in ("rise", "fall") for supply in ("vpwr", "vpb")}

    # Give only the states with A high and X high a leakage
    leak = {(vector, state): (1000.0 if vector[0] and state else 0.0) for vector, state in MAJ3.states()}
    tables = energy.arc_tables(MAJ3, grid, runs, values, VDD, leak, WHERE)
    falling = [run for run in runs if run.pin == "A"][0]
    window = falling.times["end"] - falling.times["fall"]
    by_hand = -1000.0 * window * 1e-6 - 0.5 * grid.loads_pf[0] * VDD ** 2
    print(f"fall_power of A {tables['A']['fall_power'][0][0]:.6f} pJ, {by_hand:.6f} pJ by hand")
    assert tables["A"]["fall_power"][0][0] == pytest.approx(by_hand)


# Leakage and deck

def test_kit_leakage_runs_release_nothing():
    for run in leakage.runs(MAJ3, VDD):
        quantities = [name[len(run.name) + 1:] for name, _ in run.measures]
        print(f"{run.name}: {quantities}")
        assert run.release is None
        assert not any(quantity.startswith(("xb", "release")) for quantity in quantities)


@pytest.mark.parametrize("level, passes", [(VDD - 0.1 * VDD + 1e-4, True), (VDD - 0.1 * VDD - 1e-4, False)])
def test_kit_leakage_checks_x_alone(level, passes):
    run = [run for run in leakage.runs(MAJ3, VDD) if run.vector == (1, 1, 0)][0]
    values = {f"{run.name}_x_late": level, f"{run.name}_x_end": level, f"{run.name}_i_vpwr": -3e-12,
              f"{run.name}_i_vpb": 0.0, f"{run.name}_i_a": 0.0, f"{run.name}_i_b": 0.0}
    print(f"{run.name}: X at {level:.4f} V, expected to {'pass' if passes else 'fail'}")
    if passes:
        assert leakage.power_nw(MAJ3, run, values, VDD, WHERE) == pytest.approx(VDD * 3e-12 * 1e9)
    else:
        refused(leakage.power_nw, MAJ3, run, values, VDD, WHERE, match="x ends at .* state was lost")


def kit_netlist(tmp_path, cell):
    """The kit's own netlist of one cell, cut from its library netlist."""
    text = KIT_SPICE.read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start) + len(".ends")
    path = tmp_path / f"{cell}.spice"
    path.write_text(text[start:end].replace("#", "_") + "\n")
    return path


@pytest.fixture(scope="module")
def corner():
    return corners.find(CORNER)


@pytest.fixture()
def header(tmp_path, corner):
    options, _ = corners.spice_options(CONFIG)
    path = tmp_path / "header.spice"
    path.write_text(corners.header(corner, options, corners.models()))
    return path


def test_kit_deck_has_no_inner_node(tmp_path, corner, header):
    cell = "sky130_fd_sc_hd__maj3_1"
    plan = session.plan(cell, corner, grids.trimmed(1, 1), header, kit_netlist(tmp_path, cell), tmp_path / "session")
    instance = [line for line in plan.deck.splitlines() if line.startswith("xdut ")]
    print(f"instance: {instance}")
    assert instance == [f"xdut in_a in_b in_c vgnd vnb vpb vpwr x {cell}"]
    assert not re.search(r"\bxb\b|bforce|vrelease|vtarget", plan.deck)
    assert not list((tmp_path / "session").glob("*_xb.spice"))


def test_deck_refuses_a_release_without_an_inner_node(tmp_path):
    run = leakage.runs(TH22, VDD)[1]
    with pytest.raises(bench.BenchError, match="releases an inner node") as caught:
        bench.deck("t", tmp_path / "h", tmp_path / "n", "c", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
                   TH22.inputs, VDD, [run], None)
    print(f"refused as expected: {caught.value}")


# Liberty of a kit gate from a fake session

def plausible(run, quantity):
    rail = VDD * run.state
    table = {"x_before": 0.0, "x_risen": VDD, "x_held": VDD, "x_fallen": 0.0, "rise_delay": 1e-10,
             "rise_slew": 5e-11, "fall_delay": 8e-11, "fall_slew": 4e-11, "x_min": rail, "x_max": rail,
             "x_end": rail, "x_late": rail, "q_rise_in": -3e-15, "q_fall_in": 3e-15}
    if quantity in table:
        return table[quantity]
    if quantity.startswith("q_"):
        return -1e-14 if quantity.endswith("vpwr") else -1e-17
    return -1e-13 if quantity == "i_vpwr" else -1e-16


def fake_ngspice(tmp_path, monkeypatch, plan):
    lines = ["", "Circuit: * fake session", ""]
    for run in plan.runs:
        lines += [f"{name} = {plausible(run, name[len(run.name) + 1:]):.6e}" for name, _ in run.measures]
    fake.install(tmp_path, monkeypatch, lines)


def fake_run(tmp_path, monkeypatch, corner, header, cell="sky130_fd_sc_hd__maj3_1"):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    kit_netlist(netlists, cell)
    fake_ngspice(tmp_path, monkeypatch, session.plan(cell, corner, grids.trimmed(1, 1), header,
                                                     netlists / f"{cell}.spice", tmp_path / "plan"))
    return cli.parser().parse_args([
        "characterise", cell, "--config", str(CONFIG), "--corner", CORNER, "--grid", "1x1", "--jobs", "1",
        "--netlists", str(netlists), "--lef", str(KIT_LEF), "--out", str(tmp_path / "out"),
        "--lib", str(tmp_path / "lib")])


def test_kit_liberty_has_a_function_and_no_state(tmp_path, monkeypatch, corner, header, capsys):
    arguments = fake_run(tmp_path, monkeypatch, corner, header)
    assert command.main(arguments) == 0
    print(capsys.readouterr().out)
    path = tmp_path / "lib" / f"kit_models__{CORNER}.lib"
    text = path.read_text()
    library = parse_liberty(text)
    assert library.args[0].value == f"kit_models__{CORNER}"
    cell = library.get_groups("cell")[0]
    output = [pin for pin in cell.get_groups("pin") if pin.args[0].value == "X"][0]
    function = output["function"].value
    print(f"X function {function}, statetables {len(cell.get_groups('statetable'))}")
    assert function == "(A&B)|(A&C)|(B&C)"
    assert not cell.get_groups("statetable") and "IQ" not in text
    assert len(cell.get_groups("leakage_power")) == 8
    assert cell["area"] == pytest.approx(10.0096)


def test_liberty_again_from_the_models(tmp_path, monkeypatch, corner, header, capsys):
    arguments = fake_run(tmp_path, monkeypatch, corner, header)
    assert command.main(arguments) == 0
    path = tmp_path / "lib" / f"kit_models__{CORNER}.lib"
    first = path.read_text()

    # Write it again with no ngspice on PATH
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    arguments.from_models = True
    assert command.main(arguments) == 0
    output = capsys.readouterr().out
    print(output)
    assert "no simulation" in output
    assert path.read_text() == first


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), "does not exist, so .* was never characterised"),
    (lambda path: path.write_text("{ not json"), "cannot be read"),
    (lambda path: path.write_text(json.dumps({"cell": "x"})), "is no model of a session"),
    (lambda path: path.write_text(path.read_text().replace(CORNER, "ss_100C_1v60")), "not sky130_fd_sc_hd__maj3_1 at tt_025C_1v80"),
])
def test_liberty_again_from_a_bad_model_fails(tmp_path, monkeypatch, corner, header, capsys, spoil, message):
    arguments = fake_run(tmp_path, monkeypatch, corner, header)
    assert command.main(arguments) == 0
    capsys.readouterr()
    spoil(tmp_path / "out" / CORNER / "sky130_fd_sc_hd__maj3_1" / "model.json")
    arguments.from_models = True
    assert command.main(arguments) == 1
    output = capsys.readouterr().out
    print(output)
    assert re.search(message, output)
    assert not (tmp_path / "lib" / f"kit_models__{CORNER}.lib").exists()


def drop_state(data):
    data["leakage"].pop(3)


def short_table(data):
    data["timing"]["B"]["cell_fall"].pop()


def nan_entry(data):
    data["power"]["C"]["rise_power"][0][0] = float("nan")


def no_capacitance(data):
    del data["capacitance"]["A"]["fall_capacitance"]


def extra_toggle(data):
    data["inputs_power"].append(dict(data["inputs_power"][0], state=1 - data["inputs_power"][0]["state"]))


def string_slew(data):
    data["inputs_power"][0]["rise_power"][0] = "0.001"


@pytest.mark.parametrize("spoil, says", [
    (drop_state, "the leakage states"),
    (short_table, "the timing of B"),
    (nan_entry, "the power of X from C"),
    (no_capacitance, "the capacitance of A"),
    (extra_toggle, "the input power"),
    (string_slew, "the input power"),
])
def test_liberty_again_from_a_model_that_lacks_figures(tmp_path, monkeypatch, corner, header, capsys, spoil, says):
    arguments = fake_run(tmp_path, monkeypatch, corner, header)
    assert command.main(arguments) == 0
    capsys.readouterr()
    path = tmp_path / "out" / CORNER / "sky130_fd_sc_hd__maj3_1" / "model.json"
    data = json.loads(path.read_text())
    spoil(data)
    path.write_text(json.dumps(data))
    arguments.from_models = True
    assert command.main(arguments) == 1
    output = capsys.readouterr().out
    print(f"{spoil.__name__}: {output.strip().splitlines()[0]}")
    assert "lacks figures the Liberty needs" in output and says in output
    assert not (tmp_path / "lib" / f"kit_models__{CORNER}.lib").exists()


# Areas from a LEF of many macros

def test_area_of_a_kit_cell():
    area = liberty.area_um2(KIT_LEF, "sky130_fd_sc_hd__and2_1")
    print(f"and2_1: {area} um2 from {KIT_LEF.name}")
    assert area == pytest.approx(6.256)


def test_area_of_the_named_macro(tmp_path):
    path = tmp_path / "two.lef"
    path.write_text("VERSION 5.7 ;\nMACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO b\n  SIZE 3 BY 2 ;\nEND b\nEND LIBRARY\n")
    print(f"a {liberty.area_um2(path, 'a')} um2, b {liberty.area_um2(path, 'b')} um2")
    assert liberty.area_um2(path, "a") == 2 and liberty.area_um2(path, "b") == 6
    refused(liberty.area_um2, path, "c", match="holds 0 macros named c")


@pytest.mark.parametrize("body, message", [
    ("MACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO a\n  SIZE 1 BY 2 ;\nEND a\n", "holds 2 macros named a"),
    ("MACRO a\n  SIZE 1 BY 2 ;\n", "has no END a"),
    ("MACRO a\nEND a\nMACRO b\n  SIZE 1 BY 2 ;\nEND b\n", "0 SIZE statements"),
])
def test_bad_named_macro_fails(tmp_path, body, message):
    path = tmp_path / "bad.lef"
    path.write_text("VERSION 5.7 ;\n" + body + "END LIBRARY\n")
    refused(liberty.area_um2, path, "a", match=message)


def test_a_lef_of_another_cell_is_refused(tmp_path, corner, header, capsys):
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "otter_ncl__th22_1.lef").write_text(
        "VERSION 5.7 ;\nMACRO otter_ncl__th23_1\n  SIZE 5.98 BY 2.38 ;\nEND otter_ncl__th23_1\nEND LIBRARY\n")
    refused(liberty.area_um2, lef / "otter_ncl__th22_1.lef", "otter_ncl__th22_1", match="holds 0 macros named otter_ncl__th22_1")
