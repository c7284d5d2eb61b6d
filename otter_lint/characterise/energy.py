# Switching energy

from otter_lint.characterise import delay, grid as grids
from otter_lint.characterise.bench import Run, Wave, move_high, source
from otter_lint.characterise.errors import CharacteriseError

QUIET_WINDOW_NS = 1.0
LEVEL = 0.1


def seconds(time_ns):
    return f"{time_ns * 1e-9:.9g}"


def add_supply_charge(run, edge, start, stop):
    for supply in ("vpwr", "vpb"):
        run.measure(f"q_{edge}_{supply}", f"integ i(v{supply}) from={seconds(start)} to={seconds(stop)}")


def add_arc_measures(run):
    """Charge from the supplies over the rise window, and over the fall window where the run has one."""
    add_supply_charge(run, "rise", run.times["rise"], run.times["drop"])
    if "fall" in run.times:
        add_supply_charge(run, "fall", run.times["fall"], run.times["end"])


def supply_energy_pj(run, values, edge, vdd, leakage_nw, window_ns):
    """Energy drawn from VPWR and VPB in pJ, less the leakage over the window."""
    charge = run.value(values, f"q_{edge}_vpwr") + run.value(values, f"q_{edge}_vpb")
    return -vdd * charge * 1e12 - leakage_nw * window_ns * 1e-6


def quiet_run(gate, pin, side, state, number, slew, grid):
    """pin rises and falls while X holds at state, from the side inputs at side."""
    ramp = grids.ramp_ns(grid.slews_ns[slew])
    waves = {name: Wave(0) for name in gate.inputs}

    # Set X first where it must hold high and the side inputs alone do not set it
    start = delay.START_NS
    if state and not gate.sets(side):
        for wave in waves.values():
            wave.move(start, 1, delay.SIDE_RAMP_NS)
        start += delay.SIDE_RAMP_NS + delay.SETTLE_NS
        for name, level in zip(gate.inputs, side):
            if not level:
                waves[name].move(start, 0, delay.SIDE_RAMP_NS)
    else:
        move_high(waves, gate.inputs, side, start, 1, delay.SIDE_RAMP_NS)

    # Toggle the pin once from the state as reached from NULL, so that inner nodes that float in this
    # state start where the sequence left them and their charge counts to this toggle
    rise = start + delay.SIDE_RAMP_NS + delay.SETTLE_NS
    fall = rise + ramp + QUIET_WINDOW_NS
    end = fall + ramp + QUIET_WINDOW_NS
    waves[pin].move(rise, 1, ramp).move(fall, 0, ramp)
    name = f"q{pin.lower()}{number}s{slew}"
    run = Run(name, "quiet", end, delay.STEP_NS, delay.MAX_STEP_NS, waves, grid.loads_pf[0], pin, side, state, slew, 0,
              {"rise": rise, "fall": fall, "end": end})

    # Measure X, the supplies and the pin's own charge
    run.measure("x_min", f"min v(x) from={seconds(rise)} to={seconds(end)}")
    run.measure("x_max", f"max v(x) from={seconds(rise)} to={seconds(end)}")
    run.measure("x_end", f"find v(x) at={seconds(end)}")
    add_supply_charge(run, "rise", rise, fall)
    add_supply_charge(run, "fall", fall, end)
    run.measure("q_rise_in", f"integ i({source(pin)}) from={seconds(rise)} to={seconds(fall)}")
    run.measure("q_fall_in", f"integ i({source(pin)}) from={seconds(fall)} to={seconds(end)}")
    return run


def quiet_runs(gate, grid):
    """Every pin at every side state where it can toggle with X held, at every slew."""
    found = []
    for pin in gate.inputs:
        for number, (side, state) in enumerate(gate.quiet_sides(pin)):
            for slew in range(len(grid.slews_ns)):
                found.append(quiet_run(gate, pin, side, state, number, slew, grid))
    return found


def check_quiet(run, values, vdd, where):
    """X never crosses half the supply while the pin toggles, and ends near its rail.

    A fast edge into the lightest load couples a glitch of a tenth of the supply onto X, which is
    no switching, so the glitch is allowed up to the delay threshold.
    """
    low, high, end = (run.value(values, quantity) for quantity in ("x_min", "x_max", "x_end"))
    rail = run.state * vdd
    crossed = low < grids.DELAY_THRESHOLD * vdd if run.state else high > grids.DELAY_THRESHOLD * vdd
    if crossed or abs(end - rail) > LEVEL * vdd:
        raise CharacteriseError(f"{where}: run {run.name}: X moved between {low:.3f} and {high:.3f} V and ended at "
                                f"{end:.3f} V while {run.pin} toggled, so it did not hold at {rail:g} V")


def arc_tables(gate, grid, arc_runs, values, vdd, leakage, where):
    """Per pin, rise_power and fall_power of X in pJ: supply energy less half the load's CV2 on each edge.

    Each table takes the largest over the side states, like the delay tables.
    """
    half_cv2 = [0.5 * load * vdd * vdd for load in grid.loads_pf]
    found = {}
    for pin in gate.inputs:
        index = gate.position(pin)
        rows = len(grid.slews_ns)
        table = {key: [[None] * len(grid.loads_pf) for _ in range(rows)] for key in ("rise_power", "fall_power")}
        for run in (run for run in arc_runs if run.pin == pin):
            i, j = run.slew, run.load
            window = run.times["drop"] - run.times["rise"]
            energy = supply_energy_pj(run, values, "rise", vdd, leakage[(run.vector, 0)], window) - half_cv2[j]
            delay.slowest(table["rise_power"], i, j, energy)
            if "fall" in run.times:
                raised = run.fall_vector[:index] + (1,) + run.fall_vector[index + 1:]
                window = run.times["end"] - run.times["fall"]
                energy = supply_energy_pj(run, values, "fall", vdd, leakage[(raised, 1)], window) - half_cv2[j]
                delay.slowest(table["fall_power"], i, j, energy)
        if any(value is None for rows in table.values() for row in rows for value in row):
            raise CharacteriseError(f"{where}: pin {pin} has no energy for part of its grid")
        found[pin] = table
    return found


def input_tables(gate, grid, quiet, values, vdd, leakage, where):
    """Per pin and held side state, rise_power and fall_power of the pin in pJ against slew."""
    found = {}
    for run in quiet:
        check_quiet(run, values, vdd, where)
        key = (run.pin, run.vector, run.state)
        entry = found.setdefault(key, {"rise_power": [None] * len(grid.slews_ns), "fall_power": [None] * len(grid.slews_ns)})
        state_leakage = leakage[(run.vector, run.state)]
        entry["rise_power"][run.slew] = supply_energy_pj(run, values, "rise", vdd, state_leakage, run.times["fall"] - run.times["rise"])
        entry["fall_power"][run.slew] = supply_energy_pj(run, values, "fall", vdd, state_leakage, run.times["end"] - run.times["fall"])
    return found
