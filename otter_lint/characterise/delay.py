# Delay and slew arcs

from otter_lint.characterise import grid as grids
from otter_lint.characterise.bench import Run, Wave, move_high, node
from otter_lint.characterise.errors import CharacteriseError

START_NS = 0.1
SIDE_RAMP_NS = 0.05
SETTLE_NS = 1.0
STEP_NS = 0.005

# Cap the step at 5 ps. At 20 ps the step control let the 20 % and 80 % points of a fast output edge fall
# between time points, and the slews of sky130_fd_sc_hd__and2_1 read up to 28 % (8 ps) high against a
# 0.5 ps step; at 5 ps they are within 2.4 % (0.7 ps) of it.
MAX_STEP_NS = 0.005

# Leave X this long after the input ramp ends: 1 ns and 300 ps a fF of load, which covers the
# 1 % tail of the slowest rise at ss with room to spare
WINDOW_NS = 6.0
WINDOW_NS_PER_PF = 300.0

LEVEL = 0.1
SETTLED = 0.02


def window_ns(load_pf):
    return WINDOW_NS + WINDOW_NS_PER_PF * load_pf


def seconds(time_ns):
    return f"{time_ns * 1e-9:.9g}"


def arc_run(gate, pin, side, fall_side, number, slew, load, grid):
    """X rises as pin completes the set from side. Given a fall side, the other inputs then move there
    with X held high, and X falls as pin falls."""
    ramp = grids.ramp_ns(grid.slews_ns[slew])
    window = window_ns(grid.loads_pf[load])

    # Raise the side inputs, then the pin
    waves = {name: Wave(0) for name in gate.inputs}
    move_high(waves, gate.inputs, side, START_NS, 1, SIDE_RAMP_NS)
    rise = START_NS + SIDE_RAMP_NS + SETTLE_NS
    waves[pin].move(rise, 1, ramp)
    drop = rise + ramp + window
    times = {"rise": rise, "drop": drop}
    stop = drop

    # Move the side inputs to the fall side, then lower the pin
    if fall_side is not None:
        for name, level in zip(gate.inputs, fall_side):
            if name != pin:
                waves[name].move(drop, level, SIDE_RAMP_NS)
        fall = drop + SIDE_RAMP_NS + SETTLE_NS
        waves[pin].move(fall, 0, ramp)
        stop = fall + ramp + window
        times |= {"fall": fall, "end": stop}

    name = f"a{pin.lower()}{number}s{slew}l{load}"
    run = Run(name, "arc", stop, STEP_NS, MAX_STEP_NS, waves, grid.loads_pf[load], pin, side, 0, slew, load, times)
    run.fall_vector = fall_side
    return run


def runs(gate, grid, vdd):
    """Every arc run: each pin, each side state that lets it set X and each that lets it clear X, each grid point.

    A gate with hysteresis clears X only from NULL, so the first rise run of each pin also measures the fall.
    Without hysteresis the fall sides are the rise sides, and every run measures both.
    """
    found = []
    for pin in gate.inputs:
        sides = gate.rise_sides(pin)
        if not sides:
            raise CharacteriseError(f"{gate.family}: input {pin} never completes the set condition")
        falls = gate.fall_sides(pin)
        if not falls or len(falls) > len(sides):
            raise CharacteriseError(f"{gate.family}: input {pin} clears X from {len(falls)} side states, "
                                    f"which its {len(sides)} rise runs cannot carry")
        for number, side in enumerate(sides):
            fall_side = falls[number] if number < len(falls) else None
            for slew, load in grid.points():
                run = arc_run(gate, pin, side, fall_side, number, slew, load, grid)
                add_measures(run, vdd)
                found.append(run)
    return found


def settled_run(gate, pin, fall_side, number, slew, load, grid):
    """X falls as pin falls from the held state at its operating point.

    The other inputs sit at fall_side and pin is high, with xb held low through the operating point and let
    go at the start, so every node of the pull-up starts where an endless wait in that state leaves it. A
    node that hangs on xb through a pfet sinks for hundreds of nanoseconds after the other inputs fall, and
    xb must charge it back as pin falls, so this is the slowest fall that a wait can give.
    """
    ramp = grids.ramp_ns(grid.slews_ns[slew])
    window = window_ns(grid.loads_pf[load])

    # Hold the state, then lower the pin
    waves = {name: Wave(level) for name, level in zip(gate.inputs, fall_side)}
    waves[pin] = Wave(1)
    fall = START_NS + SIDE_RAMP_NS + SETTLE_NS
    waves[pin].move(fall, 0, ramp)
    stop = fall + ramp + window
    release = (Wave(0), Wave(1).move(START_NS, 0, SIDE_RAMP_NS))

    name = f"f{pin.lower()}{number}s{slew}l{load}"
    run = Run(name, "settled", stop, STEP_NS, MAX_STEP_NS, waves, grid.loads_pf[load], pin, fall_side, 1, slew, load,
              {"fall": fall, "end": stop}, release=release)
    run.fall_vector = fall_side
    return run


def settled_runs(gate, grid, vdd):
    """One settled fall run for each pin, side state that lets it clear X, and grid point; none without hysteresis."""
    found = []
    if not gate.hysteresis:
        return found
    for pin in gate.inputs:
        for number, fall_side in enumerate(gate.fall_sides(pin)):
            for slew, load in grid.points():
                run = settled_run(gate, pin, fall_side, number, slew, load, grid)
                add_fall_measures(run, vdd)
                found.append(run)
    return found


def levels(run, vdd):
    """The delay and slew thresholds in volts, the run's times in seconds, and the pin's node."""
    thresholds = grids.DELAY_THRESHOLD * vdd, grids.SLEW_LOWER * vdd, grids.SLEW_UPPER * vdd
    return thresholds, {key: seconds(value) for key, value in run.times.items()}, f"v({node(run.pin)})"


def add_measures(run, vdd):
    (half, low, high), times, pin = levels(run, vdd)
    run.measure("x_before", f"find v(x) at={times['rise']}")
    run.measure("rise_delay", f"trig {pin} val={half:.6g} td={times['rise']} rise=1 targ v(x) val={half:.6g} td={times['rise']} rise=1")
    run.measure("rise_slew", f"trig v(x) val={low:.6g} td={times['rise']} rise=1 targ v(x) val={high:.6g} td={times['rise']} rise=1")
    run.measure("x_risen", f"find v(x) at={times['drop']}")
    if "fall" in times:
        add_fall_measures(run, vdd)


def add_fall_measures(run, vdd):
    (half, low, high), times, pin = levels(run, vdd)
    run.measure("x_held", f"find v(x) at={times['fall']}")
    run.measure("fall_delay", f"trig {pin} val={half:.6g} td={times['fall']} fall=1 targ v(x) val={half:.6g} td={times['fall']} fall=1")
    run.measure("fall_slew", f"trig v(x) val={high:.6g} td={times['fall']} fall=1 targ v(x) val={low:.6g} td={times['fall']} fall=1")
    run.measure("x_fallen", f"find v(x) at={times['end']}")


def check_levels(run, values, vdd, where):
    """X low before the edge, settled high after it, held when the side inputs fall, settled low at the end.
    A settled run has only the fall."""
    checks = []
    if "rise" in run.times:
        checks += [("x_before", 0, LEVEL, "before the pin rises"), ("x_risen", 1, SETTLED, "at the end of the rise window")]
    if "fall" in run.times:
        checks += [("x_held", 1, LEVEL, "after the side inputs fall"), ("x_fallen", 0, SETTLED, "at the end of the fall window")]
    for quantity, rail, margin, moment in checks:
        level = run.value(values, quantity)
        if abs(level - rail * vdd) > margin * vdd:
            raise CharacteriseError(f"{where}: run {run.name}: X is {level:.3f} V {moment}, "
                                    f"not within {margin:.0%} of {rail * vdd:g} V")


def positive(run, values, quantity, where):
    """A delay or slew, which must be above zero: X moving before the pin reaches half VDD is no arc."""
    value = run.value(values, quantity)
    if value <= 0:
        raise CharacteriseError(f"{where}: run {run.name}: {quantity} is {value:.4g} s, not above zero")
    return value


def slowest(table, i, j, value):
    current = table[i][j]
    table[i][j] = value if current is None else max(current, value)


def tables(gate, grid, arc_runs, values, vdd, where, settled=()):
    """Per pin, the four timing tables in ns, each the slowest over its side states, and each fall table the
    slower of the fall after the arc run's history and the settled fall."""
    found = {}
    shape = (len(grid.slews_ns), len(grid.loads_pf))
    for pin in gate.inputs:
        mine = [run for run in arc_runs if run.pin == pin]
        table = {key: [[None] * shape[1] for _ in range(shape[0])]
                 for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        for run in mine:
            check_levels(run, values, vdd, where)
            i, j = run.slew, run.load
            delay = positive(run, values, "rise_delay", where) * 1e9
            slew = positive(run, values, "rise_slew", where) * 1e9
            slowest(table["cell_rise"], i, j, delay)
            slowest(table["rise_transition"], i, j, slew)
            if "fall" in run.times:
                slowest(table["cell_fall"], i, j, positive(run, values, "fall_delay", where) * 1e9)
                slowest(table["fall_transition"], i, j, positive(run, values, "fall_slew", where) * 1e9)
        # Require the settled fall at every point of a gate with hysteresis
        held = {(run.slew, run.load) for run in settled if run.pin == pin}
        if gate.hysteresis and held != set(grid.points()):
            raise CharacteriseError(f"{where}: pin {pin} has no settled fall run at {len(set(grid.points()) - held)} "
                                    f"grid points")
        for run in (run for run in settled if run.pin == pin):
            check_levels(run, values, vdd, where)
            i, j = run.slew, run.load
            slowest(table["cell_fall"], i, j, positive(run, values, "fall_delay", where) * 1e9)
            slowest(table["fall_transition"], i, j, positive(run, values, "fall_slew", where) * 1e9)
        empty = [key for key, rows in table.items() if any(value is None for row in rows for value in row)]
        if empty:
            raise CharacteriseError(f"{where}: pin {pin} has no run for part of {', '.join(empty)}")
        found[pin] = table
    return found
