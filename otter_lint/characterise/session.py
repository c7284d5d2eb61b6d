# One cell at one corner

import json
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


@dataclass
class Plan:
    cell: str
    gate: gates.Gate
    corner: object
    deck: str
    arcs: list
    quiet: list
    leak: list

    @property
    def runs(self):
        return self.arcs + self.quiet + self.leak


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

    # Copy the cell with xb as a port
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / f"{cell}_{bench.INNER}.spice"
    try:
        probe.write_text(netlist.probe_copy(cell, ports, body, bench.INNER))
    except netlist.NetlistError as error:
        raise CharacteriseError(f"{cell}: {error}") from None

    # Lay out every run
    vdd = corner.vdd
    arcs = delay.runs(gate, grid, vdd)
    for run in arcs:
        energy.add_arc_measures(run)
    quiet = energy.quiet_runs(gate, grid)
    leak = leakage.runs(gate, vdd)
    title = f"{cell} characterisation at {corner.name}, grid {grid.size}"
    try:
        text = bench.deck(title, Path(header_path).resolve(), probe.resolve(), cell, ports, gate.inputs, vdd, arcs + quiet + leak)
    except bench.BenchError as error:
        raise CharacteriseError(f"{cell}: {error}") from None
    return Plan(cell, gate, corner, text, arcs, quiet, leak)


def reduce(plan, grid, values, where):
    """The Liberty figures of a finished session."""
    gate, vdd = plan.gate, plan.corner.vdd
    states = leakage.states(gate, plan.leak, values, vdd, where)
    by_state = {(vector, state): power for vector, state, power in states}
    timing = delay.tables(gate, grid, plan.arcs, values, vdd, where)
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
