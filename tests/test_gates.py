# Threshold gate tests

import json

import pytest

from otter_lint import gates
from otter_lint.gates import GateError

PORTS = [["signal", "A", "input", ""], ["signal", "B", "input", ""], ["power", "VGND", "input", ""],
         ["power", "VPWR", "input", ""], ["signal", "X", "output", ""]]


def definition(tmp_path, **changes):
    """A TH22 definition.json in tmp_path, with keys changed or, given None, left out."""
    data = {"name": "th22n", "file_prefix": "otter_ncl__th22n", "ports": PORTS, "weights": {"A": 1, "B": 1},
            "threshold": 2}
    data.update(changes)
    data = {key: value for key, value in data.items() if value is not None}
    path = tmp_path / "definition.json"
    path.write_text(json.dumps(data))
    return path


def refused(path, message):
    with pytest.raises(GateError, match=message) as caught:
        gates.read(path)
    print(f"refused as expected: {caught.value}")


# Gates of the library

@pytest.mark.parametrize("family, count", [("th22", 6), ("th23", 11), ("th34w2", 23)])
def test_state_counts(family, count):
    gate = gates.GATES[family]
    states = gate.states()
    print(f"{family}: {len(states)} states, {sum(gate.holds(vector) for vector, _ in states)} of them held")
    assert len(states) == count
    assert states[0] == ((0,) * len(gate.inputs), 0)


@pytest.mark.parametrize("family, counts", [
    ("th22", {"A": 1, "B": 1}),
    ("th23", {"A": 2, "B": 2, "C": 2}),
    ("th34w2", {"A": 6, "B": 2, "C": 2, "D": 2}),
])
def test_rise_side_counts(family, counts):
    gate = gates.GATES[family]
    found = {pin: len(gate.rise_sides(pin)) for pin in gate.inputs}
    print(f"{family}: rise sides {found}")
    assert found == counts


def test_th34w2_weighs_a_twice():
    gate = gates.GATES["th34w2"]
    print(f"th34w2: weights {gate.weights}, threshold {gate.threshold}")
    assert gate.sets((1, 0, 0, 1)) and gate.sets((0, 1, 1, 1))
    assert gate.holds((1, 0, 0, 0)) and gate.holds((0, 1, 1, 0))
    assert gate.rise_sides("B") == [(0, 0, 1, 1), (1, 0, 0, 0)]


def test_cells_map_to_their_gates():
    print(", ".join(f"{gate.cell()} counterpart {gate.counterpart}" for gate in gates.GATES.values()))
    assert sorted(gates.GATES) == ["th22", "th23", "th34w2"]
    assert gates.for_cell("otter_ncl__th23_1") is gates.GATES["th23"]
    assert gates.GATES["th22"].counterpart == "sky130_fd_sc_hd__and2_1"
    assert gates.GATES["th34w2"].counterpart is None
    with pytest.raises(GateError, match="none of the gates"):
        gates.for_cell("otter_ncl__tap_1")


# Reset pins

@pytest.mark.parametrize("value, vector, state", [(1, (0, 0), 0), (0, (1, 1), 1)])
def test_reset_gate(tmp_path, value, vector, state):
    ports = PORTS[:2] + [["signal", "RESET", "input", ""]] + PORTS[2:]
    gate = gates.read(definition(tmp_path, ports=ports, reset={"pin": "RESET", "value": value}))
    print(f"reset to {value}: inputs {gate.inputs}, X from {state} at {vector} with RESET high")
    assert gate.inputs == ("A", "B")
    assert gate.next(vector, state, reset=1) == value
    assert gate.next(vector, state) == state


# Bad definitions

def test_missing_definition_fails(tmp_path):
    refused(tmp_path / "definition.json", "cannot be read")


@pytest.mark.parametrize("text", ['{"name": "th22n",', "[1, 2]", ""])
def test_garbled_definition_fails(tmp_path, text):
    path = tmp_path / "definition.json"
    path.write_text(text)
    refused(path, "cannot be read|does not hold a JSON object")


@pytest.mark.parametrize("weights", [{"A": 1}, {"A": 1, "B": 1, "C": 1}, {"A": 1, "Z": 1}, [1, 1], None])
def test_weights_that_do_not_name_the_inputs_fail(tmp_path, weights):
    refused(definition(tmp_path, weights=weights), "must name exactly the inputs A, B")


@pytest.mark.parametrize("weights", [{"A": 0, "B": 1}, {"A": 1.5, "B": 1}, {"A": True, "B": 1}])
def test_weights_that_are_not_whole_fail(tmp_path, weights):
    refused(definition(tmp_path, weights=weights), "whole numbers of at least 1")


@pytest.mark.parametrize("threshold", [0, 3, -1, 2.0, True, "2"])
def test_threshold_out_of_range_fails(tmp_path, threshold):
    refused(definition(tmp_path, threshold=threshold), "must lie between 1 and 2")


@pytest.mark.parametrize("reset, message", [
    ({"pin": "RESET", "value": 1}, "reset pin RESET is not an input"),
    ({"pin": "A", "value": 2}, "reset must be"),
    ({"pin": "A", "value": True}, "reset must be"),
    ("RESET", "reset must be"),
])
def test_bad_reset_fails(tmp_path, reset, message):
    refused(definition(tmp_path, reset=reset), message)


def test_definition_without_threshold_is_no_gate(tmp_path):
    path = definition(tmp_path, threshold=None, weights=None)
    print(f"{path.name} without weights or threshold: {gates.read(path)}")
    assert gates.read(path) is None


def test_family_given_twice_fails(tmp_path):
    for folder in ("one", "two"):
        (tmp_path / folder).mkdir()
        definition(tmp_path / folder)
    with pytest.raises(GateError, match="describes th22n again") as caught:
        gates.load(tmp_path)
    print(f"refused as expected: {caught.value}")


# Gates without hysteresis

def test_definition_without_hysteresis(tmp_path):
    gate = gates.read(definition(tmp_path, hysteresis=False))
    print(f"{gate.family} without hysteresis: X = {gate.function()}, states {gate.states()}")
    assert not gate.hysteresis and gate.function() == "(A&B)"
    assert [gate.next(vector, 1) for vector in gate.vectors()] == [0, 0, 0, 1]
    assert gate.states() == [((0, 0), 0), ((0, 1), 0), ((1, 0), 0), ((1, 1), 1)]


@pytest.mark.parametrize("hysteresis", ["no", 0, None])
def test_hysteresis_that_is_not_true_or_false_fails(tmp_path, hysteresis):
    path = definition(tmp_path)
    data = json.loads(path.read_text()) | {"hysteresis": hysteresis}
    path.write_text(json.dumps(data))
    refused(path, "hysteresis .* must be true or false")


def test_reset_without_hysteresis_fails(tmp_path):
    ports = PORTS[:2] + [["signal", "RESET", "input", ""]] + PORTS[2:]
    refused(definition(tmp_path, ports=ports, reset={"pin": "RESET", "value": 0}, hysteresis=False),
            "reset pin to a gate without hysteresis")


def test_kit_cells_map_to_their_definitions():
    print(", ".join(f"{gate.cell()}: {gate.function()}" for gate in gates.KIT_GATES.values()))
    assert sorted(gates.KIT_GATES) == ["and2", "and3", "maj3"]
    assert gates.for_cell("sky130_fd_sc_hd__maj3_1") is gates.KIT_GATES["maj3"]
    assert not set(gates.GATES) & set(gates.KIT_GATES)
