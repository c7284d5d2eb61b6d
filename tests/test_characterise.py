# Characteriser tests

import json
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import fake_ngspice as fake
from otter_lint import cli, gates
from otter_lint.characterise import bench, capacitance, delay, energy, grid as grids, leakage, liberty, session
from otter_lint.characterise import run as command
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.spice import corners, runner

ROOT = Path(__file__).resolve().parents[1]
CELL = "otter_ncl__th22_1"
SCHEMATIC = ROOT / "library" / "cells" / "th22" / f"{CELL}.spice"
CORNER = "tt_025C_1v80"
VDD = 1.8
TH22 = gates.GATES["th22"]
TH23 = gates.GATES["th23"]
WHERE = f"{CELL} at {CORNER}"

# Shares of VDD that the characteriser must hold to
LEVEL = 0.10
SETTLED = 0.02
STILL = 0.01
HALF = 0.5

# Distance either side of a limit, in volts
NEAR = 1e-4


def refused(call, *args, match):
    with pytest.raises(CharacteriseError, match=match) as caught:
        call(*args)
    print(f"refused as expected: {caught.value}")
    return caught.value


def single(runs, name):
    found = [run for run in runs if run.name == name]
    assert len(found) == 1, f"no single run {name} among {[run.name for run in runs]}"
    return found[0]


def subckt_calls(text):
    """The schematic with its devices as subckt calls, since the kit's models are subckts."""
    return re.sub(r"(?m)^M", "X", text)


# Arc levels

def arc_levels(run, **changes):
    values = {f"{run.name}_x_before": 0.0, f"{run.name}_x_risen": VDD,
              f"{run.name}_x_held": VDD, f"{run.name}_x_fallen": 0.0}
    values.update({f"{run.name}_{quantity}": level for quantity, level in changes.items()})
    return values


@pytest.mark.parametrize("quantity, level, passes", [
    ("x_before", LEVEL * VDD, True),
    ("x_before", LEVEL * VDD + NEAR, False),
    ("x_risen", VDD - SETTLED * VDD + NEAR, True),
    ("x_risen", VDD - SETTLED * VDD - NEAR, False),
    ("x_risen", VDD + SETTLED * VDD - NEAR, True),
    ("x_risen", VDD + SETTLED * VDD + NEAR, False),
    ("x_held", VDD - LEVEL * VDD + NEAR, True),
    ("x_held", VDD - LEVEL * VDD - NEAR, False),
    ("x_fallen", SETTLED * VDD - NEAR, True),
    ("x_fallen", SETTLED * VDD + NEAR, False),
])
def test_arc_level_limits(quantity, level, passes):
    run = delay.runs(TH22, grids.trimmed(1, 1), VDD)[0]
    assert "fall" in run.times
    values = arc_levels(run, **{quantity: level})
    print(f"{run.name}: {quantity} at {level:.4f} V, expected to {'pass' if passes else 'fail'}")
    if passes:
        delay.check_levels(run, values, VDD, WHERE)
    else:
        refused(delay.check_levels, run, values, VDD, WHERE, match=f"run {run.name}: X is {level:.3f} V")


# Leakage limits

def leakage_levels(run, **changes):
    """A settled state drawing 3 pA from VPWR, 0.5 pA from VPB and 70 fA from each high input."""
    rail = run.state * VDD
    values = {f"{run.name}_x_late": rail, f"{run.name}_x_end": rail,
              f"{run.name}_xb_late": VDD - rail, f"{run.name}_xb_end": VDD - rail,
              f"{run.name}_release_end": 0.0, f"{run.name}_i_vpwr": -3e-12, f"{run.name}_i_vpb": -5e-13}
    for pin, level in zip(TH22.inputs, run.vector):
        if level:
            values[f"{run.name}_i_{pin.lower()}"] = -7e-14
    values.update({f"{run.name}_{quantity}": value for quantity, value in changes.items()})
    return values


HELD = leakage.name((1, 0), 1)


@pytest.mark.parametrize("changes, passes, message", [
    ({"x_end": VDD - LEVEL * VDD + NEAR, "x_late": VDD - LEVEL * VDD + NEAR}, True, ""),
    ({"x_end": VDD - LEVEL * VDD - NEAR, "x_late": VDD - LEVEL * VDD - NEAR}, False, "x ends at .* state was lost"),
    ({"xb_end": LEVEL * VDD - NEAR, "xb_late": LEVEL * VDD - NEAR}, True, ""),
    ({"xb_end": LEVEL * VDD + NEAR, "xb_late": LEVEL * VDD + NEAR}, False, "xb ends at .* state was lost"),
    ({"x_late": VDD - STILL * VDD + NEAR}, True, ""),
    ({"x_late": VDD - STILL * VDD - NEAR}, False, "x still moved 18.1 mV after 22.5 us"),
    ({"xb_late": STILL * VDD - NEAR}, True, ""),
    ({"xb_late": STILL * VDD + NEAR}, False, "xb still moved 18.1 mV after 22.5 us"),
    ({"release_end": 1e-6}, False, "xb is still forced at the end"),
    ({"release_end": 1.0}, False, "xb is still forced at the end"),
    ({"i_vpwr": 0.0, "i_vpb": 0.0, "i_a": 0.0}, False, r"draws -?0 nW, which is no leakage"),
    ({"i_vpwr": 4e-12}, False, r"draws -\d.* nW, which is no leakage"),
])
def test_leakage_limits(changes, passes, message):
    run = single(leakage.runs(TH22, VDD), HELD)
    values = leakage_levels(run, **changes)
    print(f"{run.name}: {changes}, expected to {'pass' if passes else 'fail'}")
    if passes:
        print(f"drawn {leakage.power_nw(TH22, run, values, VDD, WHERE):.6g} nW")
    else:
        refused(leakage.power_nw, TH22, run, values, VDD, WHERE, match=message)


def test_leakage_sums_the_supplies_and_the_high_inputs():
    runs = leakage.runs(TH22, VDD)

    # Check that each run measures only its high inputs
    for run in runs:
        inputs = {name[len(run.name) + 1:] for name, _ in run.measures if name.startswith(f"{run.name}_i_")}
        high = {f"i_{pin.lower()}" for pin, level in zip(TH22.inputs, run.vector) if level}
        print(f"{run.name}: currents {sorted(inputs)}")
        assert inputs == {"i_vpwr", "i_vpb"} | high

    # Compare with a hand sum that a low B would spoil
    run = single(runs, HELD)
    values = leakage_levels(run)
    values[f"{run.name}_i_b"] = -1e-9
    power = leakage.power_nw(TH22, run, values, VDD, WHERE)
    by_hand = VDD * (3e-12 + 5e-13 + 7e-14) * 1e9
    print(f"{run.name}: {power:.6g} nW against {by_hand:.6g} nW by hand")
    assert power == pytest.approx(by_hand, rel=1e-12)


# Quiet toggles

def quiet_run(state):
    runs = [run for run in energy.quiet_runs(TH22, grids.trimmed(1, 1)) if run.pin == "A" and run.state == state]
    assert len(runs) == 1
    return runs[0]


@pytest.mark.parametrize("state, low, high, end, passes", [
    (1, HALF * VDD + NEAR, VDD, VDD, True),
    (1, HALF * VDD - NEAR, VDD, VDD, False),
    (0, 0.0, HALF * VDD - NEAR, 0.0, True),
    (0, 0.0, HALF * VDD + NEAR, 0.0, False),
    (1, VDD - LEVEL * VDD + NEAR, VDD, VDD - LEVEL * VDD + NEAR, True),
    (1, VDD - LEVEL * VDD - NEAR, VDD, VDD - LEVEL * VDD - NEAR, False),
    (0, 0.0, LEVEL * VDD - NEAR, LEVEL * VDD - NEAR, True),
    (0, 0.0, LEVEL * VDD + NEAR, LEVEL * VDD + NEAR, False),
])
def test_quiet_limits(state, low, high, end, passes):
    run = quiet_run(state)
    values = {f"{run.name}_x_min": low, f"{run.name}_x_max": high, f"{run.name}_x_end": end}
    print(f"{run.name} holding {state}: X between {low:.4f} and {high:.4f} V, ending at {end:.4f} V, "
          f"expected to {'pass' if passes else 'fail'}")
    if passes:
        energy.check_quiet(run, values, VDD, WHERE)
    else:
        refused(energy.check_quiet, run, values, VDD, WHERE, match=f"did not hold at {state * VDD:g} V")


# Input capacitance

@pytest.mark.parametrize("quantity, charge", [
    ("q_rise_in", 0.0),
    ("q_rise_in", 1e-15),
    ("q_fall_in", 0.0),
    ("q_fall_in", -1e-15),
])
def test_capacitance_refuses_no_charge(quantity, charge):
    grid = grids.trimmed(1, 1)
    quiet = energy.quiet_runs(TH22, grid)
    values = {}
    for run in quiet:
        values |= {f"{run.name}_q_rise_in": -2e-15, f"{run.name}_q_fall_in": 2e-15}
    found = capacitance.pins(TH22, grid, quiet, values, VDD, WHERE)
    print(f"clean charges give {found}")
    assert found["A"]["capacitance"] == pytest.approx(2e-15 / VDD * 1e12)

    # Spoil one run's charge
    values[f"{quiet[0].name}_{quantity}"] = charge
    print(f"{quiet[0].name}: {quantity} = {charge:g} C")
    refused(capacitance.pins, TH22, grid, quiet, values, VDD, WHERE, match="which is no capacitance")


# Grid

def test_grid_limits():
    full = grids.default()
    print(f"default grid {full.size}")
    assert grids.trimmed(len(full.slews_ns), len(full.loads_pf)) == full

    # Ask for one entry more than the default grid has
    for slews, loads in ((len(full.slews_ns) + 1, len(full.loads_pf)), (len(full.slews_ns), len(full.loads_pf) + 1),
                         (0, 2)):
        with pytest.raises(grids.GridError) as caught:
            grids.trimmed(slews, loads)
        print(f"{slews}x{loads} refused as expected: {caught.value}")

    # Build grids that are unsorted, repeated or not positive
    for slews in ((0.1, 0.05), (0.1, 0.1), (0.0, 0.1), (-0.01, 0.1), ()):
        with pytest.raises(grids.GridError) as caught:
            grids.Grid(slews, (0.001,))
        print(f"slews {slews} refused as expected: {caught.value}")
        with pytest.raises(grids.GridError):
            grids.Grid((0.1,), slews)


def test_grid_refuses_nan():
    with pytest.raises(grids.GridError) as caught:
        grids.Grid((float("nan"),), (0.001,))
    print(f"refused as expected: {caught.value}")


def test_spread_keeps_both_ends():
    for values in (grids.KIT_SLEWS_NS, grids.KIT_LOADS_PF):
        for count in range(2, len(values) + 1):
            picked = grids.spread(values, count)
            print(f"{count} of {len(values)}: {picked}")
            assert len(picked) == count and list(picked) == sorted(set(picked))
            assert picked[0] == values[0] and picked[-1] == values[-1]


# Slowest side state

def side(run):
    return TH23.rise_sides(run.pin).index(run.vector)


def rise_ns(number, i, j):
    """Side 0 has the longer delay at the first slew and side 1 at the second; the slews go the other way."""
    delay_ns = 0.1 + 0.2 * i + 0.3 * j + (0.04 if number == i else 0)
    slew_ns = 0.05 + 0.1 * j + (0.02 if number != i else 0)
    return delay_ns, slew_ns


def fall_ns(i, j):
    return 0.2 + 0.1 * i + 0.15 * j, 0.03 + 0.05 * j


def th23_arcs():
    grid = grids.trimmed(2, 2)
    arcs = delay.runs(TH23, grid, VDD)
    values = {}
    for run in arcs:
        values |= arc_levels(run)
        rise_delay, rise_slew = rise_ns(side(run), run.slew, run.load)
        values |= {f"{run.name}_rise_delay": rise_delay * 1e-9, f"{run.name}_rise_slew": rise_slew * 1e-9}
        if "fall" in run.times:
            fall_delay, fall_slew = fall_ns(run.slew, run.load)
            values |= {f"{run.name}_fall_delay": fall_delay * 1e-9, f"{run.name}_fall_slew": fall_slew * 1e-9}
    return grid, arcs, values


def test_th23_has_two_sides_for_a():
    sides = TH23.rise_sides("A")
    print(f"TH23 A rises X from {sides}")
    assert sorted(sides) == [(0, 0, 1), (0, 1, 0)]


def th23_settled(values, delay_step, slew_step):
    """The settled fall runs of th23_arcs' grid, their delay and slew the steps in ns from the arc runs' fall."""
    settled = delay.settled_runs(TH23, grids.trimmed(2, 2), VDD)
    for run in settled:
        fall_delay, fall_slew = fall_ns(run.slew, run.load)
        values |= {f"{run.name}_x_held": VDD, f"{run.name}_x_fallen": 0.0,
                   f"{run.name}_fall_delay": (fall_delay + delay_step) * 1e-9, f"{run.name}_fall_slew": (fall_slew + slew_step) * 1e-9}
    return settled


def test_delay_takes_the_slowest_side():
    grid, arcs, values = th23_arcs()
    settled = th23_settled(values, -0.05, -0.01)
    tables = delay.tables(TH23, grid, arcs, values, VDD, WHERE, settled)
    for pin in TH23.inputs:
        for i, j in grid.points():
            mine = [run for run in arcs if run.pin == pin and (run.slew, run.load) == (i, j)]
            assert len(mine) == 2
            delays, slews = zip(*(rise_ns(side(run), i, j) for run in mine))
            print(f"{pin} at {i},{j}: cell_rise {tables[pin]['cell_rise'][i][j]:.4f} of {delays}, "
                  f"rise_transition {tables[pin]['rise_transition'][i][j]:.4f} of {slews}")
            assert tables[pin]["cell_rise"][i][j] == pytest.approx(max(delays), rel=1e-12)
            assert tables[pin]["rise_transition"][i][j] == pytest.approx(max(slews), rel=1e-12)

            # Check the fall against the one arc run that has a fall phase, slower than the settled run here
            falling = [run for run in mine if "fall" in run.times]
            assert len(falling) == 1
            fall_delay, fall_slew = fall_ns(i, j)
            assert tables[pin]["cell_fall"][i][j] == pytest.approx(fall_delay, rel=1e-12)
            assert tables[pin]["fall_transition"][i][j] == pytest.approx(fall_slew, rel=1e-12)


def test_settled_runs_start_held_and_release_xb():
    grid = grids.trimmed(2, 2)
    runs = delay.settled_runs(TH23, grid, VDD)
    print(f"{len(runs)} settled runs, first {runs[0].name}: {runs[0].times}")
    assert len(runs) == len(TH23.inputs) * len(grid.points())
    for run in runs:
        position = TH23.position(run.pin)
        assert run.kind == "settled" and run.state == 1 and "rise" not in run.times
        assert all(wave.points[0][1] == (1 if k == position else 0) for k, wave in enumerate(run.waves[p] for p in TH23.inputs))
        target, release = run.release
        assert target.level == 0 and release.points[0][1] == 1 and release.level == 0
        assert release.points[-1][0] < run.times["fall"]
        assert [name.split("_", 1)[1] for name, _ in run.measures] == ["x_held", "fall_delay", "fall_slew", "x_fallen"]


def test_no_settled_runs_without_hysteresis():
    gate = gates.for_cell("sky130_fd_sc_hd__maj3_1", gates.load(gates.KIT_CELLS))
    assert delay.settled_runs(gate, grids.trimmed(1, 1), VDD) == []


@pytest.mark.parametrize("settled_slower", [True, False])
def test_fall_takes_the_slower_of_history_and_settled_state(settled_slower):
    grid, arcs, values = th23_arcs()
    step = 0.05 if settled_slower else -0.05
    settled = th23_settled(values, step, -step / 5)
    tables = delay.tables(TH23, grid, arcs, values, VDD, WHERE, settled)
    for pin in TH23.inputs:
        for i, j in grid.points():
            fall_delay, fall_slew = fall_ns(i, j)
            expected_delay = fall_delay + (0.05 if settled_slower else 0)
            expected_slew = fall_slew + (0 if settled_slower else 0.01)
            print(f"{pin} at {i},{j}, settled slower {settled_slower}: cell_fall {tables[pin]['cell_fall'][i][j]:.4f}, "
                  f"fall_transition {tables[pin]['fall_transition'][i][j]:.4f}")
            assert tables[pin]["cell_fall"][i][j] == pytest.approx(expected_delay, rel=1e-12)
            assert tables[pin]["fall_transition"][i][j] == pytest.approx(expected_slew, rel=1e-12)


@pytest.mark.parametrize("keep", [0, -1])
def test_a_gate_with_hysteresis_without_a_settled_run_fails(keep):
    grid, arcs, values = th23_arcs()
    settled = th23_settled(values, 0.05, 0.01)
    short = settled[:keep] if keep else []
    print(f"TH23 with {len(short)} of {len(settled)} settled runs")
    with pytest.raises(CharacteriseError, match="no settled fall run"):
        delay.tables(TH23, grid, arcs, values, VDD, WHERE, short)


def test_settled_run_that_loses_x_fails():
    grid, arcs, values = th23_arcs()
    settled = delay.settled_runs(TH23, grid, VDD)
    for run in settled:
        values |= {f"{run.name}_x_held": VDD, f"{run.name}_x_fallen": 0.0, f"{run.name}_fall_delay": 3e-10,
                   f"{run.name}_fall_slew": 1e-10}
    values[f"{settled[0].name}_x_held"] = 0.0
    with pytest.raises(CharacteriseError, match="after the side inputs fall"):
        delay.tables(TH23, grid, arcs, values, VDD, WHERE, settled)


def test_rise_energy_takes_the_larger_side():
    grid, arcs, values = th23_arcs()
    for run in arcs:
        energy.add_arc_measures(run)
    leak = {(vector, state): 0.2 + 0.1 * k for k, (vector, state) in enumerate(TH23.states())}

    # Draw the load's CV2 and more on the rise, 10 % of each edge from VPB, with side 0 the larger at the first slew
    supplied = {}
    for run in arcs:
        extra = 0.005 if side(run) == run.slew else 0
        supplied[run.name] = run.load_pf * VDD ** 2 + 0.02 + extra
        for edge, energy_pj in (("rise", supplied[run.name]), ("fall", 0.004)):
            charge = -energy_pj * 1e-12 / VDD
            values |= {f"{run.name}_q_{edge}_vpwr": 0.9 * charge, f"{run.name}_q_{edge}_vpb": 0.1 * charge}

    tables = energy.arc_tables(TH23, grid, arcs, values, VDD, leak, WHERE)
    for pin in TH23.inputs:
        for i, j in grid.points():
            half_cv2 = 0.5 * grid.loads_pf[j] * VDD ** 2
            rises = {}
            for run in (run for run in arcs if run.pin == pin and (run.slew, run.load) == (i, j)):
                window = run.times["drop"] - run.times["rise"]
                rises[side(run)] = supplied[run.name] - leak[(run.vector, 0)] * window * 1e-6 - half_cv2
                if "fall" in run.times:
                    window = run.times["end"] - run.times["fall"]
                    fall = 0.004 - leak[(TH23.fall_side(pin), 1)] * window * 1e-6 - half_cv2
            larger = max(rises, key=rises.get)
            print(f"{pin} at {i},{j}: rise_power {tables[pin]['rise_power'][i][j]:.6f} pJ, "
                  f"side {larger} the larger of {rises}")
            assert larger == i
            assert tables[pin]["rise_power"][i][j] == pytest.approx(rises[larger], rel=1e-9)
            assert tables[pin]["fall_power"][i][j] == pytest.approx(fall, rel=1e-9)


# Failed sessions

@pytest.fixture(scope="module")
def corner():
    return corners.find(CORNER)


@pytest.fixture()
def header(tmp_path, corner):
    options, _ = corners.spice_options()
    path = tmp_path / "header.spice"
    path.write_text(corners.header(corner, options, corners.models()))
    return path


def written(folder):
    return sorted(str(path) for pattern in ("model.json", "*.lib") for path in Path(folder).rglob(pattern))


def characterise_refused(corner, header, netlist_path, folder, match):
    print(f"characterising {CELL} from {netlist_path}")
    refused(session.characterise, CELL, corner, grids.trimmed(1, 1), header, netlist_path, folder, match=match)
    assert written(folder.parent) == []


def test_missing_netlist_fails(tmp_path, corner, header):
    characterise_refused(corner, header, tmp_path / "nowhere" / f"{CELL}.spice", tmp_path / "session",
                         match="does not exist")


def test_netlist_without_the_cell_fails(tmp_path, corner, header):
    other = tmp_path / f"{CELL}.spice"
    other.write_text(SCHEMATIC.read_text().replace(CELL, "otter_ncl__th22_2"))
    characterise_refused(corner, header, other, tmp_path / "session", match=f"has no subckt {CELL}")


def test_netlist_without_xb_fails(tmp_path, corner, header):
    renamed = tmp_path / f"{CELL}.spice"
    renamed.write_text(re.sub(r"\bxb\b", "xq", SCHEMATIC.read_text()))
    characterise_refused(corner, header, renamed, tmp_path / "session", match="has no net xb in its netlist")


def test_schematic_with_m_devices_fails(tmp_path, corner, header):
    # The kit defines its devices as subckts, so ngspice finds no model for an M line
    characterise_refused(corner, header, SCHEMATIC, tmp_path / "session",
                         match="ngspice exited 1.*could not find a valid modelname")


# Fake ngspice

def plausible(run, quantity):
    """A printout value that passes every check of the reduction."""
    rail = VDD * run.state
    if run.kind in ("arc", "settled"):
        table = {"x_before": 0.0, "x_risen": VDD, "x_held": VDD, "x_fallen": 0.0, "rise_delay": 1e-10,
                 "rise_slew": 5e-11, "fall_delay": 8e-11, "fall_slew": 4e-11}
    elif run.kind == "quiet":
        table = {"x_min": rail, "x_max": rail, "x_end": rail, "q_rise_in": -3e-15, "q_fall_in": 3e-15}
    else:
        table = {"x_late": rail, "x_end": rail, "xb_late": VDD - rail, "xb_end": VDD - rail, "release_end": 0.0}
    if quantity in table:
        return table[quantity]
    if quantity.startswith("q_"):
        return -1e-14 if quantity.endswith("vpwr") else -1e-17
    assert quantity.startswith("i_"), f"no plausible value for {quantity}"
    return -1e-13 if quantity == "i_vpwr" else -1e-16


def clean_printout(corner, header, folder):
    plan = session.plan(CELL, corner, grids.trimmed(1, 1), header, SCHEMATIC, folder)
    lines = ["", "Circuit: * fake session", ""]
    for run in plan.runs:
        lines += [f"{name} = {plausible(run, name[len(run.name) + 1:]):.6e}" for name, _ in run.measures]
    return lines


def fake_ngspice(tmp_path, monkeypatch, lines, status=0):
    fake.install(tmp_path, monkeypatch, lines, status)


def test_missing_ngspice_fails_the_cell(tmp_path, monkeypatch, corner, header):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert shutil.which("ngspice") is None
    characterise_refused(corner, header, SCHEMATIC, tmp_path / "session", match="ngspice not found on PATH")


def test_fake_ngspice_with_a_clean_printout_gives_a_model(tmp_path, monkeypatch, corner, header):
    fake_ngspice(tmp_path, monkeypatch, clean_printout(corner, header, tmp_path / "plan"))
    model = session.characterise(CELL, corner, grids.trimmed(1, 1), header, SCHEMATIC, tmp_path / "session")
    print(f"model of {model.runs} runs, cell_rise of A {model.timing['A']['cell_rise']}")
    assert model.timing["A"]["cell_rise"] == [[pytest.approx(0.1)]]
    assert (tmp_path / "session" / "model.json").is_file()


def garbage(lines):
    return ["Circuit: * fake session", "#@! %% ~~ 0x1f", "= = =", "lorem ipsum 1.8", "\t"]


def one_nan(lines):
    name = lines[3].split()[0]
    return lines[:3] + [f"{name} = nan"] + lines[4:]


def one_left_out(lines):
    return lines[:3] + lines[4:]


def measure_failed(lines):
    name = lines[3].split()[0]
    return lines[:3] + [f"Error: measure  m_{name}  :  failed!"] + lines[3:]


def all_zero(lines):
    return [re.sub(r"= \S+$", "= 0.000000e+00", line) for line in lines]


@pytest.mark.parametrize("spoil, status, message", [
    (garbage, 0, "no value printed for"),
    (one_nan, 0, "garbled value at output line 4"),
    (one_left_out, 0, "no value printed for"),
    (measure_failed, 0, "ngspice reported a failure at output line 4: Error: measure"),
    (lambda lines: lines, 1, "ngspice exited 1"),
    (all_zero, 0, "state was lost"),
])
def test_fake_ngspice_fails_the_cell(tmp_path, monkeypatch, corner, header, spoil, status, message):
    print(f"spoiling the printout with {spoil.__name__}")
    fake_ngspice(tmp_path, monkeypatch, spoil(clean_printout(corner, header, tmp_path / "plan")), status)
    characterise_refused(corner, header, SCHEMATIC, tmp_path / "session", match=message)


def zero_delay(lines):
    return [re.sub(r"= \S+$", "= 0.000000e+00", line) if "_rise_delay" in line else line for line in lines]


def test_zero_delay_fails_the_cell(tmp_path, monkeypatch, corner, header):
    fake_ngspice(tmp_path, monkeypatch, zero_delay(clean_printout(corner, header, tmp_path / "plan")))
    characterise_refused(corner, header, SCHEMATIC, tmp_path / "session", match="rise_delay is 0 s, not above zero")


def test_failed_rerun_leaves_no_model(tmp_path, monkeypatch, corner, header):
    lines = clean_printout(corner, header, tmp_path / "plan")
    fake_ngspice(tmp_path, monkeypatch, lines)
    session.characterise(CELL, corner, grids.trimmed(1, 1), header, SCHEMATIC, tmp_path / "session")
    assert (tmp_path / "session" / "model.json").is_file()
    print("first session wrote model.json, the second must remove it")
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    characterise_refused(corner, header, SCHEMATIC, tmp_path / "session", match="ngspice exited 1")


def test_header_without_gmin_fails(tmp_path, corner, header):
    stripped = tmp_path / "stripped.spice"
    stripped.write_text(re.sub(r"(?im)\s*gmin=\S+", "", header.read_text()))
    characterise_refused(corner, stripped, SCHEMATIC, tmp_path / "session", match="sets no gmin")


def test_header_of_another_corner_fails(tmp_path, corner, header):
    other = tmp_path / "other.spice"
    other.write_text(header.read_text().replace(f"* {CORNER}", "* ss_100C_1v60", 1))
    characterise_refused(corner, other, SCHEMATIC, tmp_path / "session", match="not '\\* tt_025C_1v80'")


def test_capacitance_slew_is_the_nearest_to_50_ps():
    for grid in (grids.default(), grids.trimmed(2, 2), grids.trimmed(3, 1)):
        entry = grids.nearest(grid.slews_ns, capacitance.SLEW_NS)
        print(f"grid {grid.size}: capacitance read at {grid.slews_ns[entry]} ns")
        assert all(abs(grid.slews_ns[entry] - 0.05) <= abs(slew - 0.05) for slew in grid.slews_ns)


# Command line

def arguments(tmp_path, netlists):
    return cli.parser().parse_args([
        "characterise", CELL, "--corner", CORNER, "--grid", "2x2", "--jobs", "1", "--netlists", str(netlists),
        "--lef", str(ROOT / "views" / "lef"), "--out", str(tmp_path / "out"), "--lib", str(tmp_path / "lib")])


def command_fails(tmp_path, capsys, netlists):
    status = command.main(arguments(tmp_path, netlists))
    output = capsys.readouterr().out
    print(output)
    print(f"characterise exited {status}")
    assert status == 1
    assert "no Liberty written, because 1 sessions failed" in output
    assert f"characterise {CELL} {CORNER}: FAILED" in output
    assert written(tmp_path) == []


def test_command_runs_a_repeated_corner_once(tmp_path, monkeypatch, capsys, corner, header):
    fake_ngspice(tmp_path, monkeypatch, clean_printout(corner, header, tmp_path / "plan"))
    arguments_ = arguments(tmp_path, SCHEMATIC.parent)
    arguments_.corner = [CORNER, CORNER]
    arguments_.grid = "1x1"
    assert command.main(arguments_) == 0
    output = capsys.readouterr().out
    print(output)
    assert output.count(f"characterise {CELL} {CORNER}:") == 1


def test_command_with_no_netlist_fails(tmp_path, capsys):
    (tmp_path / "netlists").mkdir()
    command_fails(tmp_path, capsys, tmp_path / "netlists")


def test_command_with_a_failed_session_fails(tmp_path, monkeypatch, capsys, corner, header):
    fake_ngspice(tmp_path, monkeypatch, clean_printout(corner, header, tmp_path / "plan"), status=1)
    command_fails(tmp_path, capsys, SCHEMATIC.parent)


# One real session

@pytest.fixture(scope="module")
def th22(tmp_path_factory):
    folder = tmp_path_factory.mktemp("th22_session")
    netlists = folder / "netlists"
    netlists.mkdir()
    (netlists / f"{CELL}.spice").write_text(subckt_calls(SCHEMATIC.read_text()))
    print(f"characterising {CELL} at {CORNER} on a 2x2 grid in {folder}")
    status = command.main(arguments(folder, netlists))
    assert status == 0
    session_folder = folder / "out" / CORNER / CELL
    return {"folder": folder, "netlist": netlists / f"{CELL}.spice", "session": session_folder,
            "header": folder / "out" / CORNER / "header.spice",
            "model": json.loads((session_folder / "model.json").read_text()),
            "lib": folder / "lib" / f"{liberty.LIBRARY}__{CORNER}.lib"}


def test_th22_leakage_states(th22):
    states = {(tuple(entry["vector"]), entry["state"]): entry["power_nw"] for entry in th22["model"]["leakage"]}
    for (vector, state), power in states.items():
        print(f"{TH22.when(vector, state)}: {power:.4g} nW")
    assert list(states) == TH22.states() and len(states) == 6
    null = states.pop(((0, 0), 0))
    assert all(power > null for power in states.values())


def test_th22_delays_rise_with_load(th22):
    timing = th22["model"]["timing"]
    for pin in TH22.inputs:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for i, row in enumerate(timing[pin][key]):
                print(f"{pin} {key} at slew {i}: {row}")
                assert all(value > 0 for value in row)
                assert all(later > earlier for earlier, later in zip(row, row[1:]))


def test_th22_rise_is_the_largest_side(th22, corner, tmp_path):
    grid = grids.trimmed(2, 2)
    plan = session.plan(CELL, corner, grid, th22["header"], th22["netlist"], tmp_path)
    log = th22["session"] / "characterise.log"
    values = runner.parse(log.read_text(), bench.expected(plan.runs), log)
    for pin in TH22.inputs:
        assert len(TH22.rise_sides(pin)) == 1
        for i, j in grid.points():
            mine = [run for run in plan.arcs if run.pin == pin and (run.slew, run.load) == (i, j)]
            for key, quantity in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew")):
                largest = max(run.value(values, quantity) for run in mine) * 1e9
                entry = th22["model"]["timing"][pin][key][i][j]
                print(f"{pin} {key} at {i},{j}: {entry:.5f} ns, largest printout {largest:.5f} ns")
                assert entry == pytest.approx(largest, rel=1e-12)


def test_th22_liberty(th22):
    print(f"reading {th22['lib']}")
    library = parse_liberty(th22["lib"].read_text())
    cells = [cell for cell in library.get_groups("cell") if cell.args[0] == CELL]
    assert len(cells) == 1
    cell = cells[0]

    # Check the state table and the output
    tables = cell.get_groups("statetable")
    assert len(tables) == 1
    rows = [row.strip() for row in str(tables[0]["table"]).strip('"').replace("\\", "").split(",")]
    print(f"statetable rows {rows}")
    assert rows == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    outputs = [pin for pin in cell.get_groups("pin") if pin.args[0] == "X"]
    assert len(outputs) == 1
    assert outputs[0]["state_function"].value == "IQ"
    names = [attribute.name for group in [cell] + cell.get_groups("pin") for attribute in group.attributes]
    assert "function" not in names

    # Check the leakage of each state and their mean
    leakages = {group["when"].value: group["value"] for group in cell.get_groups("leakage_power")}
    print(f"leakage by state {leakages}, cell_leakage_power {cell['cell_leakage_power']}")
    assert sorted(leakages) == sorted(["!A&!B", "A&!B&IQ", "A&!B&!IQ", "!A&B&IQ", "!A&B&!IQ", "A&B"])
    assert cell["cell_leakage_power"] == pytest.approx(sum(leakages.values()) / 6, rel=1e-6)


def test_th22_deck_takes_gmin_from_the_configuration(th22, corner):
    options, gmin = corners.spice_options()
    header = th22["header"]
    print(f"signoff options {options!r}, gmin {gmin:g}; header {header}")

    # Check the header's .option line and that the deck includes that header
    assert float(corners.check_header(header, corner)) == gmin
    option_lines = [line for line in header.read_text().splitlines() if line.lower().startswith(".option")]
    assert len(option_lines) == 1 and options in option_lines[0]
    deck = (th22["session"] / "characterise.cir").read_text()
    includes = [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    print(f"deck includes {includes}")
    assert str(header.resolve()) in includes

    # Check that nothing else in the deck sets gmin
    probe = th22["session"] / f"{CELL}_{bench.INNER}.spice"
    for text in (deck, probe.read_text()):
        assert not re.search(r"(?i)\bgmin\b", text)


# Areas and cells with no gate

def lef_case(tmp_path, body):
    path = tmp_path / "otter_ncl__tap_1.lef"
    path.write_text("VERSION 5.7 ;\n" + body + "END LIBRARY\n")
    return path


def test_area_is_read_from_the_macro_size(tmp_path):
    path = lef_case(tmp_path, "# SIZE 9 BY 9 ;\nMACRO otter_ncl__tap_1\n  SIZE 0.920 BY 2.380 ;\nEND otter_ncl__tap_1\n")
    area = liberty.area_um2(path)
    print(f"area {area} um2 from {path.name}, the commented SIZE left out")
    assert area == pytest.approx(0.92 * 2.38, rel=1e-12)


@pytest.mark.parametrize("body, message", [
    ("MACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO b\n  SIZE 1 BY 2 ;\nEND b\n", "holds 2 macros"),
    ("MACRO a\nEND a\n", "0 SIZE statements"),
    ("MACRO a\n  SIZE 0.92 BY ;\nEND a\n", "cannot read SIZE"),
    ("MACRO a\n  SIZE 0.92 BY -2.38 ;\nEND a\n", "cannot read SIZE"),
])
def test_bad_area_fails(tmp_path, body, message):
    refused(liberty.area_um2, lef_case(tmp_path, body), match=message)


def test_missing_lef_fails(tmp_path):
    refused(liberty.area_um2, tmp_path / "none.lef", match="does not exist")


def test_signal_cell_with_no_gate_is_refused(tmp_path):
    (tmp_path / "otter_ncl__inv_1.lef").write_text(
        "VERSION 5.7 ;\nMACRO otter_ncl__inv_1\n  PIN A\n    DIRECTION INPUT ;\n  END A\n"
        "  PIN VPWR\n    USE POWER ;\n  END VPWR\n  SIZE 0.46 BY 2.38 ;\nEND otter_ncl__inv_1\nEND LIBRARY\n")
    refused(command.split, ["otter_ncl__inv_1"], tmp_path, match="signal pins A but no threshold")


def test_cells_with_supplies_only_are_plain():
    found, plain = command.split([CELL, "otter_ncl__tap_1", "otter_ncl__fill_1"], ROOT / "views" / "lef")
    print(f"gates {sorted(found)}, plain {plain}")
    assert sorted(found) == [CELL] and plain == ["otter_ncl__tap_1", "otter_ncl__fill_1"]
