# Fall history bench tests

import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from otter_lint import gates
from otter_lint.bench import fall
from otter_lint.characterise import delay
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.libfile import LibertyError
from otter_lint.spice import corners, netlist, runner
from tests import fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
TIMING = ROOT / "tests" / "cases" / "timing_th22.lib"
TH22, TH23, TH34W2 = "otter_ncl__th22_1", "otter_ncl__th23_1", "otter_ncl__th34w2_1"
SCHEMATIC = ROOT / "library" / "cells" / "th22" / f"{TH22}.spice"
VDD = 1.8


def say(text):
    print(text, flush=True)


# Histories

@pytest.mark.parametrize("cell, pin, labels", [
    (TH22, "A", ["B+ A+ B-"]),
    (TH23, "A", ["C+ A+ C-", "B+ C+ A+ B- C-", "C+ B+ A+ C- B-"]),
    (TH34W2, "A", ["D+ A+ D-", "B+ C+ D+ A+ B- C- D-", "D+ C+ B+ A+ D- C- B-"]),
    (TH34W2, "D", ["B+ C+ D+ B- C-", "A+ B+ C+ D+ A- B- C-", "C+ B+ A+ D+ C- B- A-"]),
])
def test_histories_leave_the_pin_alone_high_with_x_held(cell, pin, labels):
    gate = gates.for_cell(cell)
    found = fall.histories(gate, pin)
    say(f"{cell} {pin}: " + ", ".join(f"{history.name}: {history.label()}" for history in found))
    assert [history.label() for history in found] == labels
    for history in found:
        vector, state = fall.replay(gate, history.edges)[-1]
        assert state == 1 and vector == tuple(int(name == pin) for name in gate.inputs)


def test_a_gate_without_hysteresis_is_refused(tmp_path):
    gate = gates.for_cell("sky130_fd_sc_hd__and2_1", gates.load(gates.KIT_CELLS))
    signoff = corners.SignoffRun(corners.find("tt_025C_1v80"), tmp_path / "h", tmp_path / "n", tmp_path, "1e-18")
    with pytest.raises(fall.FallBenchError, match="holds no state"):
        fall.run(gate.cell(), signoff, TIMING)


def test_the_pin_falls_after_the_wait():
    gate = gates.for_cell(TH23)
    history = fall.histories(gate, "B")[1]
    run = fall.case_run(gate, history, 300.0, 0, 0.1, 0.0005)
    side, _ = history.edges[-1]
    last = run.waves[side].points[-2][0]
    say(f"{history.label()}: last side fall starts at {last} ns, B falls at {run.times['fall']} ns")
    assert run.times["fall"] == pytest.approx(last + 300.0)
    assert run.waves["B"].points[-2:] == [(run.times["fall"], 1), (run.times["fall"] + 0.1, 0)]
    assert run.stop_ns == pytest.approx(run.times["fall"] + 0.1 + delay.window_ns(0.0005))


# Liberty

def test_fall_entries_read_each_pin_at_the_entry():
    tables, point = fall.fall_entries(TH22, TIMING, gates.for_cell(TH22))
    say(f"cell_fall at slew entry {fall.SLEW_ENTRY}, load entry {fall.LOAD_ENTRY}: {tables} at {point}")
    assert tables == {"A": pytest.approx(0.3211), "B": pytest.approx(0.4211)}
    assert point == (pytest.approx(0.0531329), pytest.approx(0.0005))


def test_a_liberty_without_an_arc_fails(tmp_path):
    text = TIMING.read_text()
    start = text.index('            timing () {\n                related_pin : "B";')
    end = text.rindex("        }\n    }\n}")
    path = tmp_path / "no_b.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(fall.FallBenchError, match="no arc from B"):
        fall.fall_entries(TH22, path, gates.for_cell(TH22))


@pytest.mark.parametrize("text", ["", "library (x) { cell (", "garbage ; ; {"])
def test_a_garbled_liberty_fails(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises((LibertyError, CharacteriseError)):
        fall.fall_entries(TH22, path, gates.for_cell(TH22))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises((LibertyError, CharacteriseError, OSError)):
        fall.fall_entries(TH22, tmp_path / "none.lib", gates.for_cell(TH22))


# Judging

@pytest.mark.parametrize("simulated, table, miss", [
    (1050.1, 1000.0, True), (1049.9, 1000.0, False),
    (22.1, 20.0, True), (21.9, 20.0, False),
    (949.9, 1000.0, False), (800.0, 1000.0, False),
    (17.9, 20.0, False),
])
def test_limit_holds_only_a_slower_case(simulated, table, miss):
    result = fall.Result("A", "B+ A+ B-", 1.0, table, simulated)
    say(f"table {table} ps against {simulated} ps: {result.error_pct:+.2f} %, miss {result.miss}")
    assert result.miss is miss


def test_largest_and_least_are_found_in_either_order():
    faster = fall.Result("A", "h", 1.0, 1060.0, 1000.0)
    slower = fall.Result("B", "h", 300.0, 940.0, 1000.0)
    for results in ([faster, slower], [slower, faster]):
        figures = fall.judge(results)
        say(f"{[result.pin for result in results]}: {figures}")
        assert figures["most_above_pct"] == pytest.approx(6000 / 1060) and figures["most_below_pct"] == pytest.approx(-6000 / 940)
        assert figures["misses"] == 1 and figures["cases"] == 2


def test_no_case_fails():
    with pytest.raises(fall.FallBenchError, match="no case"):
        fall.judge([])


# Sessions

def session_parts(tmp_path):
    corner = corners.find("tt_025C_1v80")
    options, gmin = corners.spice_options()
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corner, options, corners.models()))
    drawn = netlist.read(SCHEMATIC, TH22, extracted=False)
    drawn.devices = [replace(device, name=f"X{device.name}") for device in drawn.devices]
    cell = netlist.write(drawn, tmp_path / f"{TH22}.spice", f"{TH22} schematic with subcircuit calls")
    return corners.SignoffRun(corner, header, cell, tmp_path / "bench", gmin)


def printout(gate, spoil=None):
    lines = ["", "Circuit: * fake session", ""]
    tables, point = fall.fall_entries(TH22, TIMING, gate)
    for case in fall.cases(gate, point, VDD):
        values = {"x_held": VDD, "x_fallen": 0.0, "fall_delay": 3.4e-10, "fall_slew": 1e-10}
        lines += [f"{name} = {values[name[len(case.run.name) + 1:]]:.6e}" for name, _ in case.run.measures]
    return spoil(lines) if spoil else lines


def test_fake_session_is_judged(tmp_path, monkeypatch):
    gate = gates.for_cell(TH22)
    fake_ngspice.install(tmp_path, monkeypatch, printout(gate))
    figures = fall.run(TH22, session_parts(tmp_path), TIMING)
    say(f"figures {figures}")
    assert figures["cases"] == 6 and figures["misses"] == 3
    assert figures["most_above_pct"] == pytest.approx(100 * (421.1 - 340) / 421.1)
    assert figures["most_below_pct"] == pytest.approx(100 * (321.1 - 340) / 321.1)


@pytest.mark.parametrize("spoil, message", [
    (lambda lines: lines[:3] + lines[4:], "no value printed for"),
    (lambda lines: [re.sub(r"_x_held = \S+", "_x_held = 0.000000e+00", line) for line in lines], "after the side inputs fall"),
    (lambda lines: [re.sub(r"_fall_delay = \S+", "_fall_delay = -1.0e-12", line) for line in lines], "not above zero"),
])
def test_spoiled_session_fails(tmp_path, monkeypatch, spoil, message):
    gate = gates.for_cell(TH22)
    fake_ngspice.install(tmp_path, monkeypatch, printout(gate, spoil))
    with pytest.raises((fall.FallBenchError, CharacteriseError, runner.NgspiceError), match=message):
        fall.run(TH22, session_parts(tmp_path), TIMING)


def test_command_without_signoff_fails():
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "otter_lint.bench.fall", TH22],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    say(result.stdout + result.stderr)
    assert result.returncode == 1 and "fall otter_ncl__th22_1: FAILED" in result.stdout


# Second simulation

SECOND = """* TH22 A falls 1 ns after B, second deck
.include {header}
.include {cell}
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 {a_rise}n 0 {a_rise_end}n 1.8 {a_fall}n 1.8 {a_fall_end}n 0)
vb b 0 pwl(0 0 {b_rise}n 0 {b_rise_end}n 1.8 {b_fall}n 1.8 {b_fall_end}n 0)
cload x 0 0.5f
xdut a b vgnd vnb vpb vpwr x {name}
.control
set num_threads=1
tran 2p {stop}n 0 2p
meas tran m_d trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
let d = m_d
print d
.endc
.end
"""


def test_fall_delay_agrees_with_a_second_deck(tmp_path):
    """The bench's fall of TH22 A after B+ A+ B- and a 1 ns wait, against a second deck from this file's own
    template, with its own PWL sources, a 2 ps step and trapezoidal integration, on the schematic at tt."""
    signoff = session_parts(tmp_path)
    gate = gates.for_cell(TH22)
    ports, _ = netlist.flat(signoff.netlist, TH22)
    assert [port.upper() for port in ports] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    history = fall.histories(gate, "A")[0]
    ramp = 0.0531329 / 0.6
    run = fall.case_run(gate, history, 1.0, 0, ramp, 0.0005)
    delay.add_fall_measures(run, VDD)
    text = fall.bench.deck("th22", signoff.header.resolve(), signoff.netlist.resolve(), TH22, ports, gate.inputs,
                           VDD, [run], inner=None)
    first = runner.run(text, tmp_path / "first", "fall", fall.bench.expected([run]))
    bench_ps = first.values["h0_fall_delay"] * 1e12

    # Put the same edges into the template
    b_rise, a_rise, b_fall = (moment for moment, _ in (run.waves["B"].points[1], run.waves["A"].points[1],
                                                       run.waves["B"].points[3]))
    a_fall = run.times["fall"]
    deck = SECOND.format(header=signoff.header.resolve(), cell=signoff.netlist.resolve(), name=TH22,
                         a_rise=a_rise, a_rise_end=a_rise + ramp, a_fall=a_fall, a_fall_end=a_fall + ramp,
                         b_rise=b_rise, b_rise_end=b_rise + ramp, b_fall=b_fall, b_fall_end=b_fall + ramp,
                         stop=a_fall + 8)
    second = runner.run(deck, tmp_path / "second", "second", ["d"])
    second_ps = second.values["d"] * 1e12
    say(f"TH22 A fall after {history.label()}, 1 ns wait: bench {bench_ps:.1f} ps, second deck {second_ps:.1f} ps")
    assert bench_ps == pytest.approx(second_ps, rel=0.01)
