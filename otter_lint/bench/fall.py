# Fall history bench

"""Each fall arc of a gate at one grid point, simulated after several NULL-DATA-NULL histories and waits, and
held to the cell_fall entry of the corner's Liberty.

A timer applies one fall table to every fall of an input with the others low, whatever came before it. The
history decides what the pull-up nodes hold when the last input falls, and the wait since the other inputs
fell decides how far the nodes that hang on xb have sunk. As signoff's arcs check holds a delay to the slowest
side state that its when allows, each table holds the slowest of these falls: a case misses when it is slower
than its table by more than 5 % of the table and more than 2 ps. Faster cases pass, and how far below the table
they lie is printed.
"""

import argparse
import dataclasses
import sys
import time
from pathlib import Path

from otter_lint import gates, libfile
from otter_lint.bench import PortError, check_ports, print_failure, print_figures
from otter_lint.characterise import bench, delay
from otter_lint.characterise import grid as grids
from otter_lint.characterise import verilog as timing
from otter_lint.characterise.bench import Run, Wave
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.spice import corners, netlist, runner

DECK = "fall"
CONFIG = corners.CONFIG

# Grid point of the measurements: the second slew and the lightest load of the Liberty's index
SLEW_ENTRY = 1
LOAD_ENTRY = 0

# Waits from the last other input's fall to the measured input's fall
WAITS_NS = (1.0, 10.0, 300.0)

# Leave 5 ns between the edges of a history, over twice the slowest fall at ss at this grid point
EDGE_GAP_NS = 5.0
START_NS = 0.1

# Limit of the statement of work: a re-simulation within 5 % or 2 ps of the table, the share taken of the table
LIMIT_SHARE = 0.05
LIMIT_PS = 2.0


class FallBenchError(RuntimeError):
    pass


FAILURES = (FallBenchError, PortError, OSError, runner.NgspiceError, netlist.NetlistError, corners.CornerError,
            gates.GateError, libfile.LibertyError, CharacteriseError)


# Histories

@dataclasses.dataclass(frozen=True)
class History:
    """Input edges, each (pin, level), that leave pin high as the only high input with X held high."""
    name: str
    pin: str
    edges: tuple

    def label(self):
        return " ".join(f"{name}{'+' if level else '-'}" for name, level in self.edges)


def replay(gate, edges):
    """X after each edge from NULL, by the gate's facts."""
    vector, state, found = [0] * len(gate.inputs), 0, []
    for name, level in edges:
        vector[gate.position(name)] = level
        state = gate.next(tuple(vector), state)
        found.append((tuple(vector), state))
    return found


def histories(gate, pin):
    """The characteriser's history (a rise side, the pin, the side falls), and every other input raised and
    lowered around the pin in input order and in reverse order; each one checked against the gate's facts."""
    others = [name for name in gate.inputs if name != pin]
    sides = gate.rise_sides(pin)
    if not sides:
        raise FallBenchError(f"{gate.family}: input {pin} never completes the set condition")
    side = [name for name, level in zip(gate.inputs, sides[0]) if level and name != pin]
    candidates = [("side", side), ("others", others), ("others reversed", others[::-1])]

    found, seen = [], set()
    for name, order in candidates:
        edges = tuple([(other, 1) for other in order] + [(pin, 1)] + [(other, 0) for other in order])
        if edges in seen:
            continue
        seen.add(edges)
        states = replay(gate, edges)
        vector, state = states[-1]
        if state != 1 or vector != tuple(int(name == pin) for name in gate.inputs):
            raise FallBenchError(f"{gate.family}: history {name} of {pin} ends at {vector} with X {state}, "
                                 f"not with {pin} alone high and X held")
        if gate.next(tuple(0 for _ in gate.inputs), state) != 0:
            raise FallBenchError(f"{gate.family}: X does not clear as {pin} falls last")
        found.append(History(name, pin, edges))
    return found


# Runs

def case_run(gate, history, wait_ns, number, ramp_ns, load_pf):
    """The history's edges EDGE_GAP_NS apart, then the pin's fall wait_ns after the last other input fell."""
    waves = {name: Wave(0) for name in gate.inputs}
    moment = START_NS
    for name, level in history.edges:
        waves[name].move(moment, level, ramp_ns)
        last = moment
        moment += EDGE_GAP_NS
    fall = last + wait_ns
    waves[history.pin].move(fall, 0, ramp_ns)
    stop = fall + ramp_ns + delay.window_ns(load_pf)
    run = Run(f"h{number}", "history", stop, delay.STEP_NS, delay.MAX_STEP_NS, waves, load_pf, history.pin,
              times={"fall": fall, "end": stop})
    return run


@dataclasses.dataclass(frozen=True)
class Case:
    history: History
    wait_ns: float
    run: Run


def cases(gate, point, vdd):
    """Every case of every pin: each history at each wait, with its run and measurements."""
    slew_ns, load_pf = point
    ramp = grids.ramp_ns(slew_ns)
    found = []
    for pin in gate.inputs:
        for history in histories(gate, pin):
            for wait in WAITS_NS:
                run = case_run(gate, history, wait, len(found), ramp, load_pf)
                delay.add_fall_measures(run, vdd)
                found.append(Case(history, wait, run))
    return found


# Liberty

def fall_entries(cell, path, gate):
    """cell_fall of X from each input at the bench's entry, in ns, and the slew and load of that entry."""
    library = timing.read_liberty(path)
    group = libfile.cell(library, cell, path)
    tables, points = {}, set()
    for sink in group.get_groups("pin"):
        name = libfile.text(sink.args[0]) if sink.args else ""
        if name != bench.OUTPUT:
            continue
        for arc in sink.get_groups("timing"):
            related = libfile.text(arc.get("related_pin", ""))
            where = f"Liberty {path} cell {cell} pin {bench.OUTPUT} timing ({related or 'no related_pin'})"
            if related not in gate.inputs:
                raise FallBenchError(f"{where} is related to no input of {gate.family}")
            if related in tables:
                raise FallBenchError(f"{where} is the second arc from {related}")
            value, slew, load = timing.entry(library, arc, "cell_fall", (SLEW_ENTRY, LOAD_ENTRY), where)
            if value <= 0:
                raise FallBenchError(f"{where} cell_fall is {value} ns at the bench's entry, not a delay")
            tables[related] = float(value)
            points.add((float(slew), float(load)))
    missing = [pin for pin in gate.inputs if pin not in tables]
    if missing:
        raise FallBenchError(f"Liberty {path} cell {cell} has no arc from {', '.join(missing)} to {bench.OUTPUT}")
    if len(points) != 1:
        raise FallBenchError(f"the tables of {cell} in {path} are indexed differently: {sorted(points)}")
    return tables, points.pop()


def corner_liberty(cell, corner_name, config=CONFIG):
    """The one lib file of the corner that holds the cell."""
    found = []
    for path in corners.corner_libraries(corner_name, config):
        if not path.is_file():
            raise FallBenchError(f"Liberty {path} of corner {corner_name} not found")
        if cell in libfile.cell_names(timing.read_liberty(path)):
            found.append(path)
    if len(found) != 1:
        raise FallBenchError(f"{len(found)} Liberty files of corner {corner_name} hold {cell}, not one")
    return found[0]


# Judging

@dataclasses.dataclass(frozen=True)
class Result:
    pin: str
    history: str
    wait_ns: float
    table_ps: float
    simulated_ps: float

    @property
    def error_pct(self):
        """The table against the simulation, in percent of the table."""
        return 100 * (self.table_ps - self.simulated_ps) / self.table_ps

    @property
    def miss(self):
        """The simulation may not be slower than the table by more than 5 % of the table and 2 ps."""
        over = self.simulated_ps - self.table_ps
        return over > LIMIT_SHARE * self.table_ps and over > LIMIT_PS


def judge(results):
    """The figures of a run: cases, misses, and the largest and least of the table minus the simulation, in
    percent of the table."""
    if not results:
        raise FallBenchError("no case was simulated")
    return {"cases": len(results), "misses": sum(result.miss for result in results),
            "most_above_pct": max(result.error_pct for result in results),
            "most_below_pct": min(result.error_pct for result in results)}


def results_of(gate, found, values, tables, vdd, where):
    """Each case's fall delay against its table, once X was held high and fell to its rail."""
    results = []
    for case in found:
        delay.check_levels(case.run, values, vdd, where)
        simulated = delay.positive(case.run, values, "fall_delay", where) * 1e12
        results.append(Result(case.history.pin, case.history.label(), case.wait_ns, tables[case.history.pin] * 1e3,
                              simulated))
    return results


# Bench

def run(cell, signoff, liberty):
    began = time.monotonic()
    gate = gates.for_cell(cell)
    if not gate.hysteresis:
        raise FallBenchError(f"{cell} holds no state, so no history moves its fall")
    corner, vdd, folder = signoff.corner.name, signoff.corner.vdd, signoff.folder.resolve()

    # Read the tables at the bench's entry
    tables, point = fall_entries(cell, liberty, gate)
    found = cases(gate, point, vdd)
    print(f"fall {cell} {corner}: {len(found)} cases, {len(WAITS_NS)} waits from {WAITS_NS[0]:g} to "
          f"{WAITS_NS[-1]:g} ns, at slew {point[0]:g} ns and load {point[1]:g} pF of {liberty}", flush=True)

    # Run every case in one session
    ports, _ = netlist.flat(signoff.netlist, cell)
    check_ports(cell, ports, gate.inputs)
    runs = [case.run for case in found]
    try:
        text = bench.deck(f"{cell} fall histories at {corner}", signoff.header.resolve(), signoff.netlist.resolve(),
                          cell, ports, gate.inputs, vdd, runs, inner=None)
    except bench.BenchError as error:
        raise FallBenchError(f"{cell}: {error}") from None
    print(f"fall {cell} {corner}: one ngspice session, log {folder / DECK}.log", flush=True)
    session = runner.run(text, folder, DECK, bench.expected(runs))
    print(f"fall {cell} {corner}: ngspice took {session.seconds:.1f} s, {session.cpu_seconds:.1f} s of CPU", flush=True)

    # Hold each case to its table
    results = results_of(gate, found, session.values, tables, vdd, f"{cell} at {corner}")
    for result in results:
        mark = "MISS" if result.miss else "ok"
        print(f"fall {cell} {corner}: {result.pin} after {result.history}, wait {result.wait_ns:g} ns: "
              f"{result.simulated_ps:.1f} ps, table {result.table_ps:.1f} ps, {result.error_pct:+.1f} % {mark}", flush=True)
    figures = judge(results)
    print(f"fall {cell} {corner}: done, {figures['cases']} cases, {figures['misses']} misses, table minus "
          f"simulation {figures['most_below_pct']:+.1f} to {figures['most_above_pct']:+.1f} % of the table, "
          f"{time.monotonic() - began:.1f} s", flush=True)
    return figures


def parser():
    top = argparse.ArgumentParser(prog="python -m otter_lint.bench.fall",
                                  description="Fall arcs of one threshold gate after NULL-DATA-NULL histories and waits, "
                                              "against the corner's Liberty, run by signoff.")
    top.add_argument("cell", help="gate to simulate, e.g. otter_ncl__th34w2_1")
    top.add_argument("--lib", type=Path, help="Liberty to hold the fall tables to (default: the corner's lib in the signoff file)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        signoff = corners.from_signoff()
        liberty = args.lib or corner_liberty(args.cell, signoff.corner.name)
        figures = run(args.cell, signoff, liberty)
    except FAILURES as error:
        print_failure("fall", args.cell, error)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
