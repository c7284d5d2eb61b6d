# One cell at one corner

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from otter_lint import gates
from otter_lint.characterise import bench, capacitance, delay, energy, leakage
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.spice import corners, netlist, runner


@dataclass
class Model:
    """What the Liberty writer needs of one gate at one corner."""
    cell: str
    corner: str
    vdd: float
    slews_ns: tuple
    loads_pf: tuple
    timing: dict
    power: dict
    inputs_power: dict
    capacitance: dict
    leakage: list
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    runs: int = 0

    def to_json(self):
        data = dict(self.__dict__)
        data["inputs_power"] = [{"pin": pin, "vector": list(vector), "state": state, **tables}
                                for (pin, vector, state), tables in self.inputs_power.items()]
        data["leakage"] = [{"vector": list(vector), "state": state, "power_nw": power}
                           for vector, state, power in self.leakage]
        return json.dumps(data, indent=1) + "\n"


def load(path, cell, corner):
    """The Model that a finished session wrote, checked to be of this cell and corner."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path} does not exist, so {cell} was never characterised at {corner.name}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"{path} cannot be read ({error})") from None
    try:
        model = Model(**{key: value for key, value in data.items() if key not in ("inputs_power", "leakage")},
                      inputs_power={(entry.pop("pin"), tuple(entry.pop("vector")), entry.pop("state")): entry
                                    for entry in data["inputs_power"]},
                      leakage=[(tuple(entry["vector"]), entry["state"], entry["power_nw"]) for entry in data["leakage"]])
    except (TypeError, KeyError, AttributeError) as error:
        raise CharacteriseError(f"{path} is no model of a session ({error})") from None
    if (model.cell, model.corner) != (cell, corner.name):
        raise CharacteriseError(f"{path} holds {model.cell} at {model.corner}, not {cell} at {corner.name}")
    try:
        model.slews_ns, model.loads_pf = tuple(model.slews_ns), tuple(model.loads_pf)
        missing = missing_figures(model, gates.for_cell(cell))
    except (TypeError, AttributeError) as error:
        raise CharacteriseError(f"{path} is no model of a session ({error})") from None
    if missing:
        raise CharacteriseError(f"{path} lacks figures the Liberty needs, or holds them in another shape: {', '.join(missing)}")
    return model


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def missing_figures(model, gate):
    """What the Liberty writer would read of a model and not find: every state, pin and table on the model's grid."""
    slews, loads = len(model.slews_ns), len(model.loads_pf)

    def on_grid(table):
        return (isinstance(table, list) and len(table) == slews
                and all(isinstance(row, list) and len(row) == loads and all(map(finite, row)) for row in table))

    def by_slew(values):
        return isinstance(values, list) and len(values) == slews and all(map(finite, values))

    found = []
    if not (slews and loads and all(map(finite, model.slews_ns + model.loads_pf))):
        found.append("the grid")
    if [(vector, state) for vector, state, _ in model.leakage] != gate.states() or not all(finite(power) for *_, power in model.leakage):
        found.append("the leakage states")
    for pin in gate.inputs:
        if not all(on_grid(model.timing.get(pin, {}).get(key)) for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
            found.append(f"the timing of {pin}")
        if not all(on_grid(model.power.get(pin, {}).get(key)) for key in ("rise_power", "fall_power")):
            found.append(f"the power of X from {pin}")
        if not all(finite(model.capacitance.get(pin, {}).get(key)) for key in ("capacitance", "rise_capacitance", "fall_capacitance")):
            found.append(f"the capacitance of {pin}")
    toggles = {(pin, side, state) for pin in gate.inputs for side, state in gate.quiet_sides(pin)}
    if set(model.inputs_power) != toggles or not all(
            by_slew(tables.get(key)) for tables in model.inputs_power.values() for key in ("rise_power", "fall_power")):
        found.append("the input power")
    return found


@dataclass
class Plan:
    cell: str
    gate: gates.Gate
    corner: object
    deck: str
    arcs: list
    quiet: list
    leak: list
    settled: list

    @property
    def runs(self):
        return self.arcs + self.settled + self.quiet + self.leak


def plan(cell, corner, grid, header_path, netlist_path, folder):
    """The deck and runs of one cell at one corner, with the probe copy of its netlist written to folder."""
    gate = gates.for_cell(cell)

    # Check the header's corner and gmin
    try:
        corners.check_header(Path(header_path), corner)
    except corners.CornerError as error:
        raise CharacteriseError(f"{cell}: {error}") from None

    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise CharacteriseError(f"{cell}: netlist {netlist_path} does not exist, signoff extract writes it")
    try:
        ports, body = netlist.flat(netlist_path, cell)
    except netlist.NetlistError as error:
        raise CharacteriseError(f"{cell}: {error}") from None

    # Copy a cell that holds its state with xb as a port
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe, inner = netlist_path, None
    if gate.hysteresis:
        probe, inner = folder / f"{cell}_{bench.INNER}.spice", bench.INNER
        try:
            probe.write_text(netlist.probe_copy(cell, ports, body, bench.INNER))
        except netlist.NetlistError as error:
            raise CharacteriseError(f"{cell}: {error}") from None

    # Lay out every run
    vdd = corner.vdd
    arcs = delay.runs(gate, grid, vdd)
    for run in arcs:
        energy.add_arc_measures(run)
    settled = delay.settled_runs(gate, grid, vdd)
    quiet = energy.quiet_runs(gate, grid)
    leak = leakage.runs(gate, vdd)
    title = f"{cell} characterisation at {corner.name}, grid {grid.size}"
    try:
        text = bench.deck(title, Path(header_path).resolve(), probe.resolve(), cell, ports, gate.inputs, vdd,
                          arcs + settled + quiet + leak, inner)
    except bench.BenchError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    return Plan(cell, gate, corner, text, arcs, quiet, leak, settled)


def reduce(plan, grid, values, where):
    """The Liberty figures of a finished session."""
    gate, vdd = plan.gate, plan.corner.vdd
    states = leakage.states(gate, plan.leak, values, vdd, where)
    by_state = {(vector, state): power for vector, state, power in states}
    timing = delay.tables(gate, grid, plan.arcs, values, vdd, where, plan.settled)
    power = energy.arc_tables(gate, grid, plan.arcs, values, vdd, by_state, where)
    inputs_power = energy.input_tables(gate, grid, plan.quiet, values, vdd, by_state, where)
    pins = capacitance.pins(gate, grid, plan.quiet, values, vdd, where)
    return Model(plan.cell, plan.corner.name, vdd, grid.slews_ns, grid.loads_pf, timing, power, inputs_power, pins, states)


def characterise(cell, corner, grid, header_path, netlist_path, folder):
    """Run one ngspice session for a cell at a corner, and return its Model."""
    started = time.monotonic()
    result = Path(folder) / "model.json"
    result.unlink(missing_ok=True)
    plan_ = plan(cell, corner, grid, header_path, netlist_path, folder)
    try:
        session = runner.run(plan_.deck, folder, "characterise", bench.expected(plan_.runs))
    except runner.NgspiceError as error:
        raise CharacteriseError(f"{cell} at {corner.name}: {error}") from None
    model = reduce(plan_, grid, session.values, f"{cell} at {corner.name}")
    model.seconds = time.monotonic() - started
    model.cpu_seconds = session.cpu_seconds
    model.runs = len(plan_.runs)
    result.write_text(model.to_json())
    return model
