# NULL-DATA-NULL bench tests

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from otter_lint import gates
from otter_lint.bench import ndn
from otter_lint.kit import pdk_root
from otter_lint.spice import corners, runner
from tests import fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLANTED = CASES / "ndn"
TIMING = CASES / "timing_th22.lib"
SLOW_VIEW = ROOT / "views" / "lib" / "otter_ncl__ss_100C_1v60.lib"
TH22, TH23, TH34W2 = "otter_ncl__th22_1", "otter_ncl__th23_1", "otter_ncl__th34w2_1"
FIGURE = re.compile(r"(\w+) = (\S+)")
VDD = 1.8
CORNERS = {"tt_025C_1v80": ("tt", 1.8, 25), "ss_100C_1v60": ("ss", 1.6, 100)}


def figures(output):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, output.splitlines()) if match}


def family_model(cell):
    family = cell.split("__")[1].rsplit("_", 1)[0]
    return ROOT / "library" / "cells" / family / f"otter_ncl__{family}.v"


# Sequences and steps

@pytest.mark.parametrize("cell, inputs, sequences, steps", [
    (TH22, 2, 6, 20),
    (TH23, 3, 51, 270),
    (TH34W2, 4, 748, 5576),
])
def test_every_sequence_is_run(cell, inputs, sequences, steps):
    gate = gates.for_cell(cell)
    cases = ndn.steps(gate)
    found = ndn.counts(gate, cases)
    print(f"{cell}: {found}")
    assert len(gate.inputs) == inputs
    assert found["sequences"] == sequences and found["steps"] == steps
    assert found["set_steps"] + found["hold_steps"] + found["reset_steps"] == steps

    # Check that each sequence raises a set of inputs and lowers the same set, once each
    assert len(set(gate.sequences())) == sequences
    for rising, falling in gate.sequences():
        assert sorted(rising) == sorted(falling) and len(set(rising)) == len(rising) > 0


# TH22 written out: pin, level, vector after the step, X after the step, kind
TH22_BY_HAND = [
    # A alone
    ("A", 1, (1, 0), 0, "hold"), ("A", 0, (0, 0), 0, "reset"),
    # B alone
    ("B", 1, (0, 1), 0, "hold"), ("B", 0, (0, 0), 0, "reset"),
    # A then B up, A then B down
    ("A", 1, (1, 0), 0, "hold"), ("B", 1, (1, 1), 1, "set"), ("A", 0, (0, 1), 1, "hold"), ("B", 0, (0, 0), 0, "reset"),
    # A then B up, B then A down
    ("A", 1, (1, 0), 0, "hold"), ("B", 1, (1, 1), 1, "set"), ("B", 0, (1, 0), 1, "hold"), ("A", 0, (0, 0), 0, "reset"),
    # B then A up, A then B down
    ("B", 1, (0, 1), 0, "hold"), ("A", 1, (1, 1), 1, "set"), ("A", 0, (0, 1), 1, "hold"), ("B", 0, (0, 0), 0, "reset"),
    # B then A up, B then A down
    ("B", 1, (0, 1), 0, "hold"), ("A", 1, (1, 1), 1, "set"), ("B", 0, (1, 0), 1, "hold"), ("A", 0, (0, 0), 0, "reset"),
]


def test_th22_steps_match_the_hand_count():
    cases = ndn.steps(gates.for_cell(TH22))
    found = [(step.pin, step.level, step.vector, step.expected, step.kind) for step in cases]
    for row in found:
        print(row)
    assert found == TH22_BY_HAND
    assert [step.sequence for step in cases] == [1, 1, 2, 2] + [k for k in (3, 4, 5, 6) for _ in range(4)]

    # Count by hand: 4 set, 10 hold, 6 reset
    assert ndn.counts(gates.for_cell(TH22), cases) == {"sequences": 6, "steps": 20, "set_steps": 4, "hold_steps": 10,
                                                       "reset_steps": 6}


def test_th34w2_sets_from_a_low_with_b_c_d_high():
    """The state that only the cut B C D stack breaks is reached from X = 0 in every order of B, C and D."""
    cases = ndn.steps(gates.for_cell(TH34W2))
    reached = [step for step in cases if step.vector == (0, 1, 1, 1) and step.before == 0]
    print(f"{len(reached)} steps reach A0 B1 C1 D1 from X0")

    # Count 6 orders of B C D times 6 falling orders, and the same 6 with A raised last times 24
    assert len(reached) == 6 * 6 + 6 * 24
    assert all(step.expected == 1 and step.kind == "set" for step in reached)


# Window

def test_slowest_delay_and_transition_are_taken(tmp_path):
    delay, transition, slew, load = ndn.slowest(TH22, [TIMING])
    print(f"case Liberty: slowest delay {delay} ns, transition {transition} ns at {slew} ns, {load} pF")
    assert (delay, transition) == (0.4233, 0.9933)
    assert (slew, load) == (0.0531329, 0.00340849)

    # Make A's fall and fall transition the slowest, so the other pin wins
    edited = tmp_path / "a_slowest.lib"
    text = TIMING.read_text()
    for old, new in (('"0.4211, 0.4222, 0.4233"', '"0.4211, 0.4222, 0.3000"'),
                     ('"0.9911, 0.9922, 0.9933"', '"0.9911, 0.9922, 0.9000"'),
                     ('"0.9711, 0.9722, 0.9733"', '"0.9711, 0.9722, 0.9000"')):
        assert text.count(old) == 1
        text = text.replace(old, new)
    edited.write_text(text)
    delay, transition, _, _ = ndn.slowest(TH22, [edited])
    print(f"A slowest: delay {delay} ns, transition {transition} ns")
    assert (delay, transition) == (0.32349, 0.9533)


@pytest.mark.parametrize("delay, window", [(1.0, 2.5), (1.0001, 2.6), (0.9999, 2.5)])
def test_window_rounds_up_to_a_tenth(delay, window):
    # A 60 ps slew is a 100 ps ramp, so the window is 0.1 + 2 (delay + 0.2) ns
    span = ndn.window(delay, 0.2, 0.06, 0.0034)
    print(f"delay {delay} ns: window {span.window_ns} ns, largest step {span.max_step_ns} ns")
    assert span.ramp_ns == pytest.approx(0.1)
    assert span.window_ns == pytest.approx(window, abs=1e-12)
    assert span.max_step_ns == pytest.approx(window / 50, abs=1e-12)


@pytest.mark.parametrize("name, edit, says", [
    ("missing", None, "cannot be read"),
    ("garbled", ('library ("timing_th22") {', 'library ("timing_th22") {{'), "cannot be parsed"),
    ("other cell", ('cell ("otter_ncl__th22_1")', 'cell ("otter_ncl__th99_1")'), "is in none of the slow corner's"),
    ("no time unit", ('time_unit : "1ns";', ""), "time_unit None"),
])
def test_unusable_slow_liberty_fails(tmp_path, name, edit, says):
    path = tmp_path / "slow.lib"
    if edit:
        text = TIMING.read_text()
        assert text.count(edit[0]) == 1
        path.write_text(text.replace(*edit))
    with pytest.raises(ndn.FAILURES) as caught:
        ndn.slowest(TH22, [path])
    print(f"{name}: {caught.value}")
    assert says in str(caught.value)


def test_slow_corner_comes_from_the_signoff_file():
    found = ndn.slow_libraries()
    print(f"slow libraries: {found}")
    assert found == [ROOT / "build" / "lib" / "otter_ncl__ss_100C_1v60.lib"]


# Reading X in a window

def ramp(times, start, end, low, high):
    return numpy.interp(times, [start, end], [low, high])


def test_settling_time_by_hand():
    # X rises linearly from 0.5 to 1.5 ns after the edge, so it is within 10 % of VDD from 1.4 ns
    times = numpy.linspace(0, 3e-9, 301)
    x = ramp(times, 0.5e-9, 1.5e-9, 0, VDD)
    reading = ndn.read_step(times, x, 0.0, 3e-9, VDD)
    print(f"rising ramp: {reading}")
    assert reading.value == 1 and reading.settle_ns == pytest.approx(1.4, abs=1e-9)

    # A fall settles at 0.18 V
    reading = ndn.read_step(times, VDD - x, 0.0, 3e-9, VDD)
    assert reading.value == 0 and reading.settle_ns == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("late_steps, value", [(0, 1), (1, None)])
def test_settling_one_step_after_the_window_fails(late_steps, value):
    # Points every 10 ps; X reaches 90 % of VDD at the window's end, or one time step later
    step = 1e-11
    times = numpy.arange(0, 301) * step
    end = 200 * step
    crossing = end + late_steps * step
    x = ramp(times, crossing - 180 * step, crossing, 0, 0.9 * VDD)
    reading = ndn.read_step(times, x, 0.0, end, VDD)
    print(f"crossing {late_steps} steps after the window: {reading}")
    assert reading.value == value and reading.crossings == 1

    # Judge it against a model that sets X
    step_case = ndn.Step(1, "A", 1, (1, 1), 0, 1, "set")
    mismatches, _ = ndn.judge([step_case], ["0", "1"], [ndn.Reading(0, 0.0), reading])
    assert len(mismatches) == (1 if value is None else 0)
    if mismatches:
        assert "did not settle within 10 % of a rail" in mismatches[0][1]


def test_glitch_on_a_held_step_is_a_mismatch():
    # X dips to 1.4 V and comes back while the model holds it high
    times = numpy.linspace(0, 3e-9, 301)
    x = numpy.full_like(times, VDD)
    x[100:110] = 1.4
    held = ndn.read_step(times, x, 0.0, 3e-9, VDD)
    print(f"dip: {held}")
    assert held.value == 1 and held.settle_ns > 0.9
    mismatches, _ = ndn.judge(SET_THEN_HOLD, ["0", "1", "1"], [ndn.Reading(0, 0.0), ndn.Reading(1, 0.3, 1), held])
    assert mismatches == [(2, "X left its rail for 1.095 ns where the model holds it at 1")]

    # A dip within 10 % of VDD is no glitch
    x[100:110] = 1.63
    assert ndn.read_step(times, x, 0.0, 3e-9, VDD) == ndn.Reading(1, 0.0)


# TH22 from NULL: A and B high, then A low
SET_THEN_HOLD = [ndn.Step(1, "B", 1, (1, 1), 0, 1, "set"), ndn.Step(1, "A", 0, (0, 1), 1, 1, "hold")]


@pytest.mark.parametrize("name, level", [("overshoot", 2.4), ("undershoot", -0.6), ("far above", 3.0)])
def test_x_past_its_rail_is_off_it(name, level):
    times = numpy.linspace(0, 3e-9, 301)
    x = numpy.full_like(times, VDD if level > 0 else 0.0)
    x[100:110] = level
    reading = ndn.read_step(times, x, 0.0, 3e-9, VDD)
    print(f"{name} to {level} V: {reading}")
    assert reading.settle_ns > 0.9

    # Held at that level to the end, X is on no rail
    x[100:] = level
    assert ndn.read_step(times, x, 0.0, 3e-9, VDD).value is None


@pytest.mark.parametrize("edges, crossings, mismatch", [(1, 1, False), (3, 3, True)])
def test_x_must_change_once_where_the_model_changes_it(edges, crossings, mismatch):
    # X rises, or rises, falls and rises again, within a set step's window
    times = numpy.linspace(0, 3e-9, 301)
    levels = [0.0] + [VDD * ((k + 1) % 2) for k in range(edges)]
    x = numpy.interp(times, numpy.linspace(0.2e-9, 1.2e-9, edges + 1), levels)
    reading = ndn.read_step(times, x, 0.0, 3e-9, VDD)
    print(f"{edges} edges: {reading}")
    assert reading.value == 1 and reading.crossings == crossings
    mismatches, _ = ndn.judge(SET_THEN_HOLD[:1], ["0", "1"], [ndn.Reading(0, 0.0), reading])
    assert mismatches == ([(1, "X crossed half VDD 3 times where the model changes it once")] if mismatch else [])


def test_spike_in_the_starting_null_is_a_mismatch():
    times = numpy.linspace(0, 3e-9, 301)
    x = numpy.zeros_like(times)
    x[100:105] = VDD
    reading = ndn.read_step(times, x, 0.0, 3e-9, VDD)
    mismatches, _ = ndn.judge([], ["0"], [reading])
    print(f"spike at NULL: {mismatches}")
    assert len(mismatches) == 1 and "left its rail" in mismatches[0][1]


def test_missing_time_point_at_the_window_end_fails():
    times = numpy.array([0.0, 1e-9, 2e-9])
    x = numpy.zeros(3)
    with pytest.raises(ndn.NdnBenchError, match="no time point at the end"):
        ndn.read_step(times, x, 0.0, 1.5e-9, VDD)


@pytest.mark.parametrize("name, content, says", [
    ("missing", None, "cannot be read"),
    ("garbled", " 0.0 0.0\n 1.0e-9 x\n 2.0e-9 0.0\n", "cannot be read"),
    ("one column", " 0.0\n 1.0e-9\n 2.0e-9\n", "not rows of time and X"),
    ("out of order", " 0.0 0.0\n 2.0e-9 0.0\n 1.0e-9 0.0\n", "out of order"),
    ("short", " 0.0 0.0\n 1.0e-9 0.0\n", "not from 0 to 2e-09 s"),
    ("nan", " 0.0 0.0\n 1.0e-9 nan\n 2.0e-9 0.0\n", "no number"),
])
def test_bad_waveform_fails(tmp_path, name, content, says):
    path = tmp_path / "wave.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ndn.NdnBenchError) as caught:
        ndn.read_wave(path, 2e-9)
    print(f"{name}: {caught.value}")
    assert says in str(caught.value)


def test_slowest_settling_is_the_largest_in_both_orders():
    times = numpy.linspace(0, 6e-9, 601)
    slow = numpy.concatenate([ramp(times[:301], 0.5e-9, 1.5e-9, 0, VDD), ramp(times[301:], 3.5e-9, 4.0e-9, VDD, 0)])
    fast = numpy.concatenate([ramp(times[:301], 0.5e-9, 1.0e-9, 0, VDD), ramp(times[301:], 3.5e-9, 5.0e-9, VDD, 0)])
    for x, first, second in ((slow, 1.4, 0.95), (fast, 0.95, 1.85)):
        readings = [ndn.read_step(times, x, start, start + 3e-9, VDD) for start in (0.0, 3e-9)]
        print(f"settling {[reading.settle_ns for reading in readings]}")
        assert [reading.settle_ns for reading in readings] == pytest.approx([first, second], abs=1e-9)
        assert max(reading.settle_ns for reading in readings) == pytest.approx(max(first, second), abs=1e-9)


# Icarus

def test_icarus_output_read():
    assert ndn.parse_icarus("ndn_tb: 0 0\nndn_tb: 1 1\nndn_tb: 2 x\nndn_tb: done\n", 3) == ["0", "1", "x"]


@pytest.mark.parametrize("name, text, says", [
    ("no done line", "ndn_tb: 0 0\nndn_tb: 1 1\n", "and no done line"),
    ("a line short", "ndn_tb: 0 0\nndn_tb: done\n", "1 of 2 vectors"),
    ("out of order", "ndn_tb: 1 0\nndn_tb: 0 1\nndn_tb: done\n", "unparsed vvp output line 1"),
    ("garbled value", "ndn_tb: 0 0\nndn_tb: 1 2\nndn_tb: done\n", "unparsed vvp output line 2"),
    ("warning", "WARNING: ndn_tb.v:12: $readmemb: Not enough words\nndn_tb: 0 0\nndn_tb: 1 0\nndn_tb: done\n",
     "vvp output line 1"),
    ("after done", "ndn_tb: 0 0\nndn_tb: 1 0\nndn_tb: done\nndn_tb: 2 0\n", "follows the done line"),
])
def test_bad_icarus_output_fails(name, text, says):
    with pytest.raises(ndn.NdnBenchError) as caught:
        ndn.parse_icarus(text, 2)
    print(f"{name}: {caught.value}")
    assert says in str(caught.value)


def test_unknown_model_value_is_a_mismatch():
    step_case = ndn.Step(1, "A", 1, (1, 0), 0, 0, "hold")
    mismatches, _ = ndn.judge([step_case], ["0", "x"], [ndn.Reading(0, 0.0), ndn.Reading(0, 0.0)])
    assert mismatches == [(1, "the model gives X x")]

    # A known value after an unknown one is judged by its rail alone
    mismatches, _ = ndn.judge([step_case, step_case], ["0", "z", "0"], [ndn.Reading(0, 0.0)] * 3)
    assert mismatches == [(1, "the model gives X z")]


@pytest.mark.parametrize("cell", [TH22, TH23, TH34W2])
def test_library_models_follow_the_gate_facts(tmp_path, cell):
    gate = gates.for_cell(cell)
    cases = ndn.steps(gate)
    values = ndn.icarus(cell, gate, family_model(cell), cases, tmp_path)
    print(f"{cell}: Icarus gave {len(values)} values")
    assert values == ["0"] + [str(step.expected) for step in cases]


def facts_readings(cases):
    return [ndn.Reading(0, 0.0)] + [ndn.Reading(step.expected, 0.3, 1) if step.expected != step.before
                                    else ndn.Reading(step.expected, 0.0) for step in cases]


# Planted models against a circuit that follows the gate's facts, and the mismatches counted by hand
@pytest.mark.parametrize("cell, model, count", [
    # The first falling step of each two-input sequence: X falls where it must hold
    (TH22, "otter_ncl__th22_1.no_hysteresis.v", 4),
    # Two steps of each of the 12 two-input sequences and one of each of the 36 three-input ones
    (TH23, "otter_ncl__th23_1.threshold3.v", 60),
])
def test_planted_models_mismatch(tmp_path, cell, model, count):
    gate = gates.for_cell(cell)
    cases = ndn.steps(gate)
    values = ndn.icarus(cell, gate, PLANTED / model, cases, tmp_path)
    mismatches, model_mismatches = ndn.judge(cases, values, facts_readings(cases))
    for k, reason in mismatches[:6]:
        print(f"{model}: {ndn.described(k, cases, gate.inputs)}: {reason}")
    assert len(mismatches) == count and len(model_mismatches) == count


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    gate = gates.for_cell(TH22)
    with pytest.raises(ndn.NdnBenchError, match="iverilog not found"):
        ndn.icarus(TH22, gate, family_model(TH22), ndn.steps(gate), tmp_path)


def test_model_with_a_wider_port_fails(tmp_path):
    wider = tmp_path / "wider.v"
    wider.write_text("module otter_ncl__th22_1 (X, A, B);\n    output X;\n    input [1:0] A;\n    input B;\n"
                     "    assign X = A[0] & B;\nendmodule\n")
    gate = gates.for_cell(TH22)
    with pytest.raises(ndn.NdnBenchError) as caught:
        ndn.icarus(TH22, gate, wider, ndn.steps(gate), tmp_path)
    print(caught.value)
    assert "iverilog exited 0" in str(caught.value) and "warning" in str(caught.value)


def test_relative_model_path_is_read(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    gate = gates.for_cell(TH22)
    model = PLANTED.relative_to(ROOT) / "otter_ncl__th22_1.no_hysteresis.v"
    values = ndn.icarus(TH22, gate, model, ndn.steps(gate), tmp_path)
    assert len(values) == 21


def test_model_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module otter_ncl__th22_1 (X, A, B);\n    output X\nendmodule\n")
    gate = gates.for_cell(TH22)
    with pytest.raises(ndn.NdnBenchError, match="iverilog exited"):
        ndn.icarus(TH22, gate, broken, ndn.steps(gate), tmp_path)


# Whole runs with ngspice stood in for

HEADER = "* tt_025C_1v80\n.option seed=1 gmin=1e-18\n.temp 25\n.param vdd=1.8\n"
TH22_CELL = ".subckt otter_ncl__th22_1 A B VGND VNB VPB VPWR X\nR1 X VGND 1k\n.ends\n"


def start(tmp_path, monkeypatch, cell=TH22_CELL):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(cell)
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", VDD), ("SIGNOFF_TEMP", 25),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_CORNER", "tt_025C_1v80")):
        monkeypatch.setenv(name, str(value))


def bench(capsys, cell, *extra):
    print(f"running the NULL-DATA-NULL bench on {cell}")
    status = ndn.main([cell, "--slow-lib", str(TIMING), *extra])
    output = capsys.readouterr().out
    print(output)
    return status, output


def wave_of(cell, settle_ns=0.3):
    """A waveform in which X follows the gate's facts, moving in settle_ns after each edge."""
    gate = gates.for_cell(cell)
    cases = ndn.steps(gate)
    delay, transition, slew, load = ndn.slowest(cell, [TIMING])
    span = ndn.window(delay, transition, slew, load)
    rows, level = [(0.0, 0.0)], 0.0
    for step, edge in zip(cases, ndn.edge_times(cases, span)):
        target = step.expected * VDD
        rows += [(edge, level), (edge + settle_ns, target)]
        level = target
    rows.append((ndn.stop_ns(cases, span), level))
    return "".join(f" {time * 1e-9:.8e} {x:.8e}\n" for time, x in rows), ndn.stop_ns(cases, span)


def stand_in(monkeypatch, wave, stop_ns, points=None):
    """A runner.run that writes the waveform where ngspice would and prints its end and its number of points."""
    points = len(wave.splitlines()) if points is None and wave is not None else points or 0
    def run(text, folder, name, expected):
        assert sorted(expected) == ["points", "time[last]"]
        (Path(folder) / f"{name}.cir").write_text(text)
        if wave is not None:
            (Path(folder) / ndn.WAVE).write_text(wave)
        return runner.Session(Path(folder) / f"{name}.cir", Path(folder) / f"{name}.log",
                              {"time[last]": stop_ns * 1e-9, "points": points}, 0.0, 0.0)
    monkeypatch.setattr(runner, "run", run)


def test_whole_run_against_the_model(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch)
    stand_in(monkeypatch, *wave_of(TH22))
    status, output = bench(capsys, TH22, "--model", str(family_model(TH22)))
    values = figures(output)
    assert status == 0
    assert values["mismatches"] == 0 and values["model_mismatches"] == 0
    assert (values["sequences"], values["set_steps"], values["hold_steps"], values["reset_steps"]) == (6, 4, 10, 6)
    assert values["slowest_settle_ns"] == pytest.approx(0.3 * 0.9, abs=1e-6)
    # Check the window by hand: a 88.6 ps ramp and twice 0.4233 ns and 0.9933 ns, rounded up
    assert values["window_ns"] == pytest.approx(3.0)

    # Check the deck: one transient, X written out, every input driven
    deck = (tmp_path / "run" / f"{ndn.DECK}.cir").read_text()
    assert deck.count("\ntran ") == 1 and f"wrdata {ndn.WAVE} v(x)" in deck
    assert "vin_a in_a 0 pwl(" in deck and "vin_b in_b 0 pwl(" in deck
    assert "xdut in_a in_b vgnd vnb vpb vpwr x otter_ncl__th22_1" in deck

    # Check the load, and a largest step of a fiftieth of the 3 ns window over 21 windows
    assert "\ncload x 0 0.00340849p\n" in deck
    assert "\ntran 0.060000n 63.000000n 0 0.060000n\n" in deck


@pytest.mark.parametrize("name, printed", [
    ("end", {"time[last]": 62.9e-9}),
    ("points", {"points": 7}),
])
def test_printed_end_against_the_waveform(tmp_path, monkeypatch, capsys, name, printed):
    start(tmp_path, monkeypatch)
    wave, stop = wave_of(TH22)
    stand_in(monkeypatch, wave, stop)
    run = runner.run

    def changed(*args):
        session = run(*args)
        session.values.update(printed)
        return session
    monkeypatch.setattr(runner, "run", changed)
    status, output = bench(capsys, TH22, "--model", str(family_model(TH22)))
    assert status == 1 and not figures(output)
    assert "but its waveform ends at 6.3e-08 s with" in output


def test_whole_run_with_the_planted_model(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch)
    stand_in(monkeypatch, *wave_of(TH22))
    status, output = bench(capsys, TH22, "--model", str(PLANTED / "otter_ncl__th22_1.no_hysteresis.v"))
    assert status == 0
    assert figures(output)["mismatches"] == 4 and figures(output)["model_mismatches"] == 4
    assert "mismatch: sequence 3, A falls to A0 B1: X settled at 1, the model gives 0" in output


@pytest.mark.parametrize("name, wave, says", [
    ("no waveform", None, "cannot be read"),
    ("garbled waveform", " 0.0 0.0\n garbled\n", "cannot be read"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, monkeypatch, capsys, name, wave, says):
    start(tmp_path, monkeypatch)
    _, stop = wave_of(TH22)
    stand_in(monkeypatch, wave, stop)
    status, output = bench(capsys, TH22, "--model", str(family_model(TH22)))
    assert status == 1 and not figures(output)
    assert f"ndn {TH22}: FAILED: " in output and says in output


@pytest.mark.parametrize("name, lines, status, says", [
    ("no values", ["Note: Simulation executed from .control section"], 0, "no value printed for time[last], points"),
    ("garbled value", ["time[last] = 4.6e-08", "points = abc"], 0, "garbled value"),
    ("error", ["Error: unknown subckt: xdut", "time[last] = 4.6e-08", "points = 10"], 1, "ngspice exited 1"),
])
def test_bad_ngspice_output_fails(tmp_path, monkeypatch, capsys, name, lines, status, says):
    start(tmp_path, monkeypatch)
    fake_ngspice.install(tmp_path, monkeypatch, lines, status)
    status, output = bench(capsys, TH22, "--model", str(family_model(TH22)))
    assert status == 1 and not figures(output)
    assert says in output


def test_wrong_ports_fail(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch, TH22_CELL.replace("A B VGND", "A VGND"))
    stand_in(monkeypatch, *wave_of(TH22))
    status, output = bench(capsys, TH22, "--model", str(family_model(TH22)))
    assert status == 1 and "the bench expects" in output


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    start(tmp_path, monkeypatch)
    status, output = bench(capsys, TH22, "--model", str(tmp_path / "absent.v"))
    assert status == 1 and "absent.v not found" in output


# Real ngspice on the schematics

def header_for(folder, corner):
    """The corner's section of the combined models as plain includes, which ngspice reads quickly."""
    process, vdd, temperature = CORNERS[corner]
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    section = text[text.index(f"\n.lib {process}\n") + len(process) + 6:text.index(f"\n.endl {process}\n")]
    lines = [f".include {combined / line.split()[1]}" if line.startswith(".include") else line for line in section.splitlines()]
    path = folder / f"header_{corner}.spice"
    path.write_text("\n".join([f"* {corner}"] + lines + [".option seed=1 gmin=1e-18", f".temp {temperature}",
                                                         f".param vdd={vdd}", ""]))
    return path


def as_instances(schematic, folder):
    """A copy of a schematic whose devices are subcircuit instances, as the combined models define them."""
    lines = [f"X{line}" if line[:1].upper() == "M" else line for line in schematic.read_text().splitlines()]
    path = folder / schematic.name
    path.write_text("\n".join(lines) + "\n")
    return path


def real_run(folder, cell, schematic, corner, model):
    """The bench as signoff starts it, on a schematic, in a process of its own; its status and printout."""
    process, vdd, temperature = CORNERS[corner]
    folder.mkdir(parents=True)
    cells = as_instances(schematic, folder)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_for(folder, corner)), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temperature),
                       SIGNOFF_PROCESS=process, SIGNOFF_CORNER=corner)
    command = [sys.executable, "-m", "otter_lint.bench.ndn", cell, "--model", str(model), "--slow-lib", str(SLOW_VIEW)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("cell, model, count", [
    (TH22, family_model(TH22), 0),
    (TH22, PLANTED / "otter_ncl__th22_1.no_hysteresis.v", 4),
    (TH23, PLANTED / "otter_ncl__th23_1.threshold3.v", 60),
])
def test_schematic_against_models_at_tt(tmp_path, cell, model, count):
    family = cell.split("__")[1].rsplit("_", 1)[0]
    cells = ROOT / "library" / "cells" / family / f"{cell}.spice"
    status, output = real_run(tmp_path / "tt", cell, cells, "tt_025C_1v80", model)
    print(output)
    values = figures(output)
    assert status == 0
    assert values["mismatches"] == count and values["model_mismatches"] == count
    assert values["slowest_settle_ns"] < values["window_ns"]


def test_th34w2_with_the_set_stack_open_mismatches_at_tt_and_ss(tmp_path):
    cells = PLANTED / "otter_ncl__th34w2_1.mnsc_removed.spice"
    print(f"running {cells.name} at tt and ss side by side")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {corner: pool.submit(real_run, tmp_path / corner, TH34W2, cells, corner, family_model(TH34W2))
                for corner in CORNERS}
        results = {corner: run.result() for corner, run in runs.items()}
    for corner, (status, output) in results.items():
        print(f"{corner}:\n{output}")
        values = figures(output)
        assert status == 0
        # Count by hand: each of the 36 sequences of B, C and D alone fails to set and then to hold high
        # while two inputs fall (3 steps), and each of the 144 with A raised last fails to set until A rises
        assert values["model_mismatches"] == 0 and values["mismatches"] == 36 * 3 + 144
        assert "mismatch: sequence 137, D rises to A0 B1 C1 D1: X settled at 0, the model gives 1" in output
