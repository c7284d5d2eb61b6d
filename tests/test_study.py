# Leakage study tests

import math
from pathlib import Path

import pytest

from otter_lint.spice import corners, netlist, runner
from otter_lint.study import form, measure, picker, settings
from otter_lint.study.leakage import LeakageError, null_state, off_paths
from otter_lint.study.sweep import Sweep, positions

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
EXTRACTED = CASES / "study_th22.spice"
SCHEMATIC = CASES / "study_th22_schematic.spice"
TH22 = "otter_ncl__th22_1"
CORNERS = ["tt_025C_1v80", "tt_100C_1v80", "ss_100C_1v60"]

def case_text(old=None, new=None, path=EXTRACTED):
    text = path.read_text()
    if old is not None:
        assert text.count(old) == 1, f"expected exactly one {old!r} in {path.name}"
        text = text.replace(old, new)
    return text


def written(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def th22(path=EXTRACTED):
    return form.load(settings.CELLS[TH22], path, SCHEMATIC)


# Settings

@pytest.mark.parametrize("cell, rise, fall", [
    ("otter_ncl__th22_1", {"B": 1}, {"B": 0}),
    ("otter_ncl__th23_1", {"B": 1, "C": 0}, {"B": 0, "C": 0}),
    ("otter_ncl__th34w2_1", {"B": 1, "C": 0, "D": 0}, {"B": 0, "C": 0, "D": 0}),
])
def test_arcs_come_from_the_gates(cell, rise, fall):
    item = settings.CELLS[cell]
    print(f"{cell}: A rises with {item.rise} and falls with {item.fall}, kit cell {item.kit}")
    assert (item.rise, item.fall) == (rise, fall)
    assert item.ours and item.hints == settings.NULL_HINTS


def test_study_cells():
    print(f"cells {list(settings.CELLS)}, by default {settings.DEFAULT_CELLS}")
    assert settings.DEFAULT_CELLS == ["otter_ncl__th22_1", "otter_ncl__th23_1", "otter_ncl__th34w2_1"]
    assert settings.CELLS["otter_ncl__th22_1"].kit == "sky130_fd_sc_hd__and2_1"
    assert settings.CELLS["otter_ncl__th23_1"].kit == "sky130_fd_sc_hd__maj3_1"
    assert settings.CELLS["otter_ncl__th34w2_1"].kit is None
    assert not settings.CELLS["sky130_fd_sc_hd__maj3_1"].ours


def test_missing_max_length_fails(tmp_path):
    text = (REPOSITORY / "library" / "template.toml").read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("max_length"))
    with pytest.raises(settings.StudyError, match=r"device\.max_length is missing") as caught:
        settings.geometry(written(tmp_path, kept, "template.toml"))
    print(f"refused as expected: {caught.value}")


def test_max_length_past_its_bound_fails(tmp_path):
    text = (REPOSITORY / "library" / "template.toml").read_text()
    assert text.count("max_length = { value = 0.17,") == 1
    past = text.replace("max_length = { value = 0.17,", "max_length = { value = 0.18,")
    with pytest.raises(settings.StudyError, match=r"max_length") as caught:
        settings.geometry(written(tmp_path, past, "template.toml"))
    print(f"refused as expected: {caught.value}")


def test_lengths_step_by_a_hundredth():
    geometry = settings.Geometry(0.36, 0.15, 0.18, 0.46, 2.38)
    print(f"lengths {geometry.lengths}, site {geometry.site_area} um2")
    assert geometry.lengths == [0.15, 0.16, 0.17, 0.18]
    assert geometry.site_area == pytest.approx(1.0948)


# Netlist reader and mapping

def test_extracted_devices_map_onto_the_schematic():
    mapping = netlist.map_devices(netlist.read(EXTRACTED, TH22), netlist.read(SCHEMATIC, TH22, extracted=False))
    print(f"mapping {mapping}")
    assert mapping["MNSA"] == "X5"
    assert mapping["MPO"] == "X4"
    assert len(set(mapping.values())) == 12


@pytest.mark.parametrize("old, new, message", [
    ("w=0.36 l=0.15\nX1 ", "w=0.36 l=abc\nX1 ", r"study_case\.spice:3: cannot read the parameter 'l=abc'"),
    ("ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15\nX1 ", "w=0.36 l=0.15\nX1 ", r"X0 has no ad, pd, as, ps"),
    ("sky130_fd_pr__special_nfet_01v8 ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15\nX1 ",
     "nokit_nfet ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15\nX1 ", r"nokit_nfet is not a device model"),
    (".ends otter_ncl__th22_1", "", r"has no \.ends"),
    ("Cw5 X VPWR 5e-17", "Cw5 X VPWR", r"cannot read 'Cw5 X VPWR'"),
    (".subckt otter_ncl__th22_1", ".subckt otter_ncl__th22_2", r"\.ends otter_ncl__th22_1 closes \.subckt otter_ncl__th22_2"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    path = written(tmp_path, case_text(old, new), "study_case.spice")
    with pytest.raises(netlist.NetlistError, match=message) as caught:
        netlist.read(path, TH22)
    print(f"refused as expected: {caught.value}")


def test_missing_subckt_fails():
    with pytest.raises(netlist.NetlistError, match=r"study_th22\.spice has no subckt otter_ncl__th23_1") as caught:
        netlist.read(EXTRACTED, "otter_ncl__th23_1")
    print(f"refused as expected: {caught.value}")


@pytest.mark.parametrize("old, new, says", [
    ("X9 sa B VGND", "X9 sa A VGND", "two devices share model, gate and channel"),
    ("X5 sa A xb", "X5 sx A xb", "a net renamed"),
    ("Cw0 X VGND 1.2e-16", "X12 h1 B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.36 l=0.15",
     "an extra device in parallel"),
])
def test_ambiguous_netlist_fails_to_map(tmp_path, old, new, says):
    print(f"case: {says}")
    extracted = netlist.read(written(tmp_path, case_text(old, new)), TH22)
    with pytest.raises(netlist.NetlistError, match="does not map one to one") as caught:
        netlist.map_devices(extracted, netlist.read(SCHEMATIC, TH22, extracted=False))
    print(f"refused as expected: {caught.value}")


# Length edit and stack

def test_longer_gate_shrinks_its_diffusion():
    subckt = netlist.read(EXTRACTED, TH22)
    variant = netlist.lengthen(subckt, {"X5": 0.17}, "th22_long")
    device = variant.device("X5")
    print(device.line())

    # Work out 0.02 um longer by hand: each side loses 0.36 * 0.01 um2 and 0.02 um
    assert device.params["l"] == pytest.approx(0.17)
    assert device.params["ad"] == pytest.approx(0.0558 - 0.0036)
    assert device.params["as"] == pytest.approx(0.1386 - 0.0036)
    assert device.params["pd"] == pytest.approx(0.65)
    assert device.params["ps"] == pytest.approx(1.11)
    assert variant.device("X9").params == subckt.device("X9").params
    assert variant.name == "th22_long" and subckt.device("X5").length == 0.15


def test_stacked_device_gets_the_shared_node():
    variant = netlist.stack(netlist.read(EXTRACTED, TH22), "X4", 0.17, 0.15, 0.46, "th22_stack")
    far, near = variant.device("X4"), variant.device("X4_rail")
    print(far.line())
    print(near.line())
    assert (far.drain, far.source) == ("x4_stack", "X")
    assert (near.drain, near.source) == ("VPWR", "x4_stack")

    # The node between gates of 0.15 and 0.17 um at the 0.46 um pitch is 0.30 um long
    assert far.params["ad"] == near.params["as"] == pytest.approx(0.36 * 0.30 / 2)
    assert far.params["pd"] == near.params["ps"] == pytest.approx(0.30 + 0.36)
    assert far.params["as"] == pytest.approx(0.108) and far.length == pytest.approx(0.15)
    assert near.params["ad"] == pytest.approx(0.108 - 0.0036) and near.length == pytest.approx(0.17)
    assert near.params["pd"] == pytest.approx(1.30)


def test_stack_needs_one_rail_side():
    with pytest.raises(netlist.NetlistError, match="exactly one of drain and source on a rail") as caught:
        netlist.stack(netlist.read(EXTRACTED, TH22), "X2", 0.17, 0.15, 0.46, "th22_stack")
    print(f"refused as expected: {caught.value}")


# NULL state and leakage paths

def test_null_state_and_paths():
    item = th22()
    state = null_state(item.subckt, item.cell.hints)
    paths = sorted(sorted(item.label(name) for name in names) for names in off_paths(item.subckt, state))
    print(f"floating {sorted(state.floating)}, paths {paths}")
    assert state.floating == {"sa", "h1"}
    assert paths == [["MNHA", "MNHB", "MNHX"], ["MNSA", "MNSB"], ["MPO"]]
    assert positions(item) == ["MNSA", "MNSB", "MNHX", "MNHA", "MNHB", "MPO"]


def test_null_state_fails_when_x_is_not_held(tmp_path):
    subckt = netlist.read(written(tmp_path, case_text("X8 X xb VGND", "X8 X X VGND")), TH22)
    with pytest.raises(LeakageError, match="is not held") as caught:
        null_state(subckt, settings.CELLS[TH22].hints)
    print(f"refused as expected: {caught.value}")


# Picker

def candidates(*values):
    """Leakage by corner for L 0.15, 0.16, 0.17, each the same at every corner unless a dict."""
    return {
        length: value if isinstance(value, dict) else {corner: value for corner in CORNERS}
        for length, value in zip((0.15, 0.16, 0.17), values)
    }


@pytest.mark.parametrize("longer, chosen", [(0.9951, 0.15), (0.9949, 0.17)])
def test_tie_goes_to_the_shorter_length(longer, chosen):
    length, scores = picker.pick(candidates(1.0, 1.5, longer), 0.15, CORNERS)
    print(f"0.17 at {longer} of 0.15: chose {length}, scores {scores}")
    assert length == chosen


@pytest.mark.parametrize("first, second, chosen", [(2.0, 3.0, 0.16), (3.0, 2.0, 0.17)])
def test_least_score_wins_in_either_order(first, second, chosen):
    length, _ = picker.pick(candidates(4.0, first, second), 0.15, CORNERS)
    print(f"0.16 at {first}, 0.17 at {second}: chose {length}")
    assert length == chosen


def test_score_is_the_mean_over_the_corners():
    better_cold = {"tt_025C_1v80": 0.5, "tt_100C_1v80": 0.8, "ss_100C_1v60": 1.0}
    length, scores = picker.pick(candidates(1.0, better_cold, 1.2), 0.15, CORNERS)
    print(f"scores {scores}")
    assert scores[0.16] == pytest.approx((0.5 * 0.8 * 1.0) ** (1 / 3))
    assert length == 0.16


@pytest.mark.parametrize("hot, taken", [(1.0049, True), (1.0051, False)])
def test_length_worse_at_one_corner_is_not_taken(hot, taken):
    # Far less leaky in the mean, but a little more at ss 100 C
    mixed = {"tt_025C_1v80": 0.1, "tt_100C_1v80": 0.5, "ss_100C_1v60": hot}
    length, scores = picker.pick(candidates(1.0, mixed, 1.5), 0.15, CORNERS)
    print(f"0.16 at {hot} of 0.15 at ss: chose {length}, scores {scores}")
    assert length == (0.16 if taken else 0.15)


def test_missing_corner_fails():
    broken = {"tt_025C_1v80": 1.0, "tt_100C_1v80": 1.0}
    with pytest.raises(picker.PickError, match="length 0.16 has no leakage at ss_100C_1v60") as caught:
        picker.pick(candidates(1.0, broken, 1.0), 0.15, CORNERS)
    print(f"refused as expected: {caught.value}")


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, "1.0"])
def test_garbled_leakage_fails(value):
    with pytest.raises(picker.PickError, match="not a positive number"):
        picker.pick(candidates(1.0, {corner: value for corner in CORNERS}, 1.0), 0.15, CORNERS)


@pytest.mark.parametrize("ratio, taken", [(0.899, True), (0.901, False), (0.9, True)])
def test_stack_bar(ratio, taken):
    base = {corner: 10.0 for corner in CORNERS}
    stacked = {corner: 5.0 for corner in CORNERS} | {"ss_100C_1v60": 10.0 * ratio}
    result, gains = picker.take_stack(base, stacked, CORNERS)
    print(f"stack at {ratio} of the base at ss: taken {result}, gains {gains}")
    assert result is taken


def test_stack_picks_the_best_rail_length():
    base = {corner: 10.0 for corner in CORNERS}
    choice = picker.choose_stack(base, candidates(8.5, 5.0, 5.05), CORNERS)
    print(f"{choice}")
    assert choice.length == 0.16 and choice.taken


def descend(table, positions=("P", "Q"), max_passes=picker.MAX_PASSES):
    """Descent over a table of leakage by (L of P, L of Q), the same at every corner."""
    calls = []

    def evaluate(choices):
        calls.append(len(choices))
        return [{corner: table[choice["P"], choice["Q"]] for corner in CORNERS} for choice in choices]

    start = {position: 0.15 for position in positions}
    return picker.descend(list(positions), [0.15, 0.16, 0.17], start, evaluate, CORNERS, max_passes), calls


def test_descent_converges():
    table = {(p, q): 1 + abs(p - 0.17) * 10 + abs(q - 0.16) * 20 for p in (0.15, 0.16, 0.17) for q in (0.15, 0.16, 0.17)}
    result, calls = descend(table)
    print(f"{result}, evaluations {calls}")
    assert result.choice == {"P": 0.17, "Q": 0.16}
    assert result.converged and result.passes == 2
    assert result.changes == [(1, "P", 0.15, 0.17), (1, "Q", 0.15, 0.16)]


def test_descent_stops_at_the_pass_limit():
    # A drifting figure: each evaluation favours the next length, so every pass changes the choice
    lengths = [0.15, 0.16, 0.17]
    calls = []

    def evaluate(choices):
        favoured = lengths[(len(calls) + 1) % 3]
        calls.append(favoured)
        return [{corner: 1.0 if choice["P"] == favoured else 2.0 for corner in CORNERS} for choice in choices]

    result = picker.descend(["P"], lengths, {"P": 0.15}, evaluate, CORNERS)
    print(f"{result}, favoured in turn {calls}")
    assert not result.converged and result.passes == picker.MAX_PASSES
    assert len(calls) == picker.MAX_PASSES


@pytest.mark.parametrize("current, values, chosen", [
    (0.16, (2.0, 1.0, 0.997), 0.16),   # a longer L 0.3 % less leaky ties, and the current one stays
    (0.17, (2.0, 0.996, 1.0), 0.17),   # so does a shorter one
    (0.15, (1.0, 0.50, 0.498), 0.16),  # a move takes the shortest of the tied lengths
    (0.15, (1.0, 0.50, 0.497), 0.17),  # unless it is more than 0.5 % worse than the least
])
def test_current_length_stays_when_it_ties(current, values, chosen):
    figures = candidates(*values)
    length, scores = picker.pick(figures, current, CORNERS)
    print(f"current {current}, leakage {values}: chose {length}")
    assert length == chosen


def test_finished_descent_run_again_changes_nothing():
    # 0.16 and 0.17 tie for both positions
    table = {(p, q): {0.15: 1.5, 0.16: 1.003, 0.17: 1.0}[p] * {0.15: 1.5, 0.16: 1.0, 0.17: 1.004}[q]
             for p in (0.15, 0.16, 0.17) for q in (0.15, 0.16, 0.17)}

    def evaluate(choices):
        return [{corner: table[choice["P"], choice["Q"]] for corner in CORNERS} for choice in choices]

    first = picker.descend(["P", "Q"], [0.15, 0.16, 0.17], {"P": 0.15, "Q": 0.15}, evaluate, CORNERS)
    again = picker.descend(["P", "Q"], [0.15, 0.16, 0.17], first.choice, evaluate, CORNERS)
    print(f"first {first.choice} in {first.passes} passes, again {again.choice} with changes {again.changes}")
    assert first.choice == {"P": 0.16, "Q": 0.16}
    assert again.choice == first.choice and again.changes == [] and again.passes == 1


# Short real runs with the kit's models

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    item = th22()
    options, _ = corners.spice_options()
    corner = corners.find("tt_025C_1v80")
    pool = runner.Pool(1)
    print(f"measuring {TH22} at {corner.name}")
    try:
        job = measure.Job(TH22, item.cell, item.subckt, item.path, corner, options, corners.models(),
                          settings.REFERENCE_GMIN, tmp_path_factory.mktemp("measure"), item.label)
        result = job.submit(pool).result()
    finally:
        pool.close()
    print(f"measured {TH22} at {corner.name} in {result.seconds:.1f} s")
    return result


def test_measurement_hand_check(measured):
    print(f"NULL {measured.leakage.power_pw:.4g} pW, paths {measured.paths}, "
          f"gmin {settings.REFERENCE_GMIN:g}: {measured.reference_pw:.4g} pW")
    assert measured.hand_ok
    assert len(measured.paths) == 3
    assert measured.reference_pw > measured.leakage.power_pw


def test_arc_by_a_second_method(measured):
    figures = measure.arc_from_wave(measured.wave, 1.8, measured.leakage.power_pw)
    print(f"meas: rise {measured.rise_delay_ps:.2f} ps {measured.rise_energy_fj:.3f} fJ, "
          f"fall {measured.fall_delay_ps:.2f} ps {measured.fall_energy_fj:.3f} fJ; python: {figures}")

    # The edges differ by far more than the tolerance, so a swapped edge cannot pass
    assert abs(measured.rise_delay_ps / measured.fall_delay_ps - 1) > 0.1
    assert abs(measured.rise_energy_fj / measured.fall_energy_fj - 1) > 0.1
    assert figures["rise_delay_ps"] == pytest.approx(measured.rise_delay_ps, rel=0.02)
    assert figures["fall_delay_ps"] == pytest.approx(measured.fall_delay_ps, rel=0.02)
    assert figures["rise_energy_fj"] == pytest.approx(measured.rise_energy_fj, rel=0.02)
    assert figures["fall_energy_fj"] == pytest.approx(measured.fall_energy_fj, rel=0.02)


def test_sweep_step(tmp_path):
    item = th22()
    options, _ = corners.spice_options()
    geometry = settings.Geometry(0.36, 0.15, 0.16, 0.46, 2.38)
    pool = runner.Pool(1)
    print(f"sweeping three variants of {TH22} at tt_025C_1v80")
    try:
        sweep = Sweep(item, geometry, [corners.find("tt_025C_1v80")], options, corners.models(), pool, tmp_path)
        base = {position: 0.15 for position in sweep.positions}
        trials = [(base, None), (dict(base, MNHX=0.16), None), (base, 0.16)]
        figures = sweep.evaluate(trials)
        again = sweep.evaluate(trials[:1])
    finally:
        pool.close()
    print(f"leakage of base, MNHX at 0.16 and stacked MPO: {figures}")
    assert len(figures) == 3 and again == figures[:1]
    assert pool.sessions == 1
    devices = {record.variant: set(record.devices) for record in sweep.records}
    assert "MPO_rail" in devices["v3"] and "MPO_rail" not in devices["v1"]
