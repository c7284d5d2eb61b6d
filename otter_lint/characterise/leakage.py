# Leakage by input state

from otter_lint.characterise.bench import Run, Wave, source
from otter_lint.characterise.errors import CharacteriseError

# Hold xb at its rail through the operating point and the first 100 ns, release it over the next
# 900 ns, and read the supplies 29 us later. The operating point at t = 0 is then that of the
# intended state whatever ngspice does to find it: a bare .op fell to gmin stepping and settled
# seven held states of TH34w2 on the wrong side.
RELEASE_STARTS_NS = 100.0
RELEASE_NS = 900.0
STOP_NS = 30000.0
LATE_NS = 22500.0
STEP_NS = 50.0

LEVEL = 0.1
SETTLED = 0.01


def name(vector, state):
    return "l" + "".join(str(level) for level in vector) + f"q{state}"


def nets(gate):
    """The nets whose levels prove a state: X, and xb where the gate holds its state on it."""
    return ("x", "xb") if gate.hysteresis else ("x",)


def runs(gate, vdd):
    """One run a leakage state: the inputs held, xb released into the state, nothing else attached.

    A gate without hysteresis has one state for each input vector and nothing to release.
    """
    found = []
    for vector, state in gate.states():
        waves = {pin: Wave(level) for pin, level in zip(gate.inputs, vector)}
        release = None
        if gate.hysteresis:
            release = (Wave(1 - state), Wave(1).move(RELEASE_STARTS_NS, 0, RELEASE_NS))
        run = Run(name(vector, state), "leakage", STOP_NS, STEP_NS, STEP_NS, waves, 0.001, "", vector, state,
                  times={"late": LATE_NS, "end": STOP_NS}, release=release)
        late, end = f"{LATE_NS * 1e-9:.9g}", f"{STOP_NS * 1e-9:.9g}"
        for net in nets(gate):
            run.measure(f"{net}_late", f"find v({net}) at={late}")
            run.measure(f"{net}_end", f"find v({net}) at={end}")
        if release:
            run.measure("release_end", f"find v(release) at={end}")
        run.measure("i_vpwr", f"find i(vvpwr) at={end}")
        run.measure("i_vpb", f"find i(vvpb) at={end}")
        for pin, level in zip(gate.inputs, vector):
            if level:
                run.measure(f"i_{pin.lower()}", f"find i({source(pin)}) at={end}")
        found.append(run)
    return found


def power_nw(gate, run, values, vdd, where):
    """Power drawn from the supplies and the high inputs at the end of the run, in nW, once the state is proved."""
    if run.release and run.value(values, "release_end") != 0:
        raise CharacteriseError(f"{where}: run {run.name}: xb is still forced at the end")

    # Check the state and that it stopped moving
    rails = {"x": run.state, "xb": 1 - run.state}
    for net in nets(gate):
        rail = rails[net]
        late, end = run.value(values, f"{net}_late"), run.value(values, f"{net}_end")
        if abs(end - rail * vdd) > LEVEL * vdd:
            raise CharacteriseError(f"{where}: run {run.name}: {net} ends at {end:.3f} V, not within "
                                    f"{LEVEL:.0%} of {rail * vdd:g} V, so the state was lost")
        if abs(end - late) > SETTLED * vdd:
            raise CharacteriseError(f"{where}: run {run.name}: {net} still moved {abs(end - late) * 1e3:.1f} mV "
                                    f"after {LATE_NS / 1000:g} us")

    # Sum the currents drawn at VDD
    drawn = run.value(values, "i_vpwr") + run.value(values, "i_vpb")
    drawn += sum(run.value(values, f"i_{pin.lower()}") for pin, level in zip(gate.inputs, run.vector) if level)
    power = -vdd * drawn * 1e9
    if power <= 0:
        raise CharacteriseError(f"{where}: run {run.name}: the cell draws {power:.4g} nW, which is no leakage")
    return power


def states(gate, leakage_runs, values, vdd, where):
    """Leakage power in nW of every state, as (vector, state, power)."""
    return [(run.vector, run.state, power_nw(gate, run, values, vdd, where)) for run in leakage_runs]
