# Hold and NULL leakage bench

import argparse
import dataclasses
import sys
from pathlib import Path

from otter_lint import gates, libfile
from otter_lint.bench import OUTPUT, PortError, check_ports, print_failure, print_figures
from otter_lint.characterise.liberty import INTERNAL
from otter_lint.spice import corners, netlist, runner

INNER = "xb"
TEST_CURRENT = "1n"
MARGIN = 0.1
FORCE_SIEMENS = 0.01

# Release the forcing in a transient and let the test current act long after. A DC sweep to zero forcing
# fell back to gmin stepping in ngspice's HSPICE mode, at gmin 1e-18 and even at 1e-12, and stepping can
# settle a bistable state on either side (it flipped seven held states of TH34w2 at tt). 1 nA empties a few
# fF of floating xb in about 10 us, so the window is 30 us, and every node must have stopped moving over its
# last quarter.
RELEASE_STARTS_NS = 100
RELEASE_ENDS_NS = 1000
WINDOW_US = 30
LATE_US = 22.5
STEP_NS = 50
SETTLED = 0.01
KIT_NETLISTS = "build/extracted"
DECK = "dc"
CONFIG = corners.CONFIG


class DcBenchError(RuntimeError):
    pass


FAILURES = (DcBenchError, PortError, OSError, runner.NgspiceError, netlist.NetlistError, corners.CornerError, gates.GateError,
            libfile.LibertyError)


@dataclasses.dataclass(frozen=True)
class State:
    vector: tuple
    start: int
    expected: int
    held: bool

    def label(self, inputs):
        levels = " ".join(f"{name}{level}" for name, level in zip(inputs, self.vector))
        return f"{levels} from X{self.start}"

    def kind(self):
        if self.held:
            return "hold"
        return "set" if self.expected else "reset"


def states(gate):
    """Every input vector from both output values, with the value that X must take."""
    return [State(vector, start, gate.next(vector, start), gate.holds(vector))
            for vector in gate.vectors() for start in (0, 1)]


def near(value, rail, vdd):
    return abs(value - rail) <= MARGIN * vdd


def holds(state, x, xb, vdd):
    """X on its expected rail and xb on the other one, each within 10% of VDD."""
    x_rail = vdd if state.expected else 0.0
    return near(x, x_rail, vdd) and near(xb, vdd - x_rail, vdd)


# Netlists

def instance(name, ports, nodes, model, extra=()):
    return " ".join([name] + [str(nodes[port.upper()]) for port in ports] + list(extra) + [model])


def deck(cell, gate, cases, vdd, paths, ports, kit_ports, title):
    header, cells, probe, kit_netlist = paths
    level = f"{vdd:g}"
    lines = [f"* {title}", f".include {header}", f".include {cells}", f".include {probe}"]
    if gate.counterpart:
        lines.append(f".include {kit_netlist}")

    # Supplies, the high input level and the release control
    lines += ["", f"vhold hold_pwr 0 {level}", f"vhigh high 0 {level}",
              f"vrelease release 0 pwl(0 1 {RELEASE_STARTS_NS}n 1 {RELEASE_ENDS_NS}n 0)"]

    # One instance a state, the test current pulling xb off its rail
    # Each xb starts tied to its starting rail through a conductance that falls to zero in the first
    # microsecond, so the operating point at t = 0 is the starting state whatever ngspice does to find it.
    for k, state in enumerate(cases):
        nodes = {"VGND": 0, "VNB": 0, "VPB": "hold_pwr", "VPWR": "hold_pwr", OUTPUT: f"s{k}_x"}
        nodes.update({name: "high" if on else 0 for name, on in zip(gate.inputs, state.vector)})
        start_xb = (1 - state.start) * vdd
        lines.append(f"* {state.label(gate.inputs)} ({state.kind()})")
        lines.append(instance(f"xs{k}", ports, nodes, f"{cell}_{INNER}", [f"s{k}_xb"]))
        if state.expected:
            lines.append(f"is{k} hold_pwr s{k}_xb {TEST_CURRENT}")
        else:
            lines.append(f"is{k} s{k}_xb 0 {TEST_CURRENT}")
        lines.append(f"bs{k} s{k}_xb 0 i=v(release)*{FORCE_SIEMENS:g}*(v(s{k}_xb)-{start_xb:g})")
        lines.append(f".nodeset v(s{k}_x)={state.start * vdd:g} v(s{k}_xb)={start_xb:g}")

    # NULL state of the signed-off netlist and of the kit cell, each on its own supplies
    lines += ["", "* NULL", f"vnull_pwr null_pwr 0 {level}", f"vnull_pb null_pb 0 {level}"]
    nodes = {"VGND": 0, "VNB": 0, "VPB": "null_pb", "VPWR": "null_pwr", OUTPUT: "null_x"}
    nodes.update({name: 0 for name in gate.inputs})
    lines += [instance("xnull", ports, nodes, cell), ".nodeset v(null_x)=0"]
    if gate.counterpart:
        lines += [f"* {gate.counterpart} at NULL", f"vkit_pwr kit_pwr 0 {level}", f"vkit_pb kit_pb 0 {level}"]
        nodes = {"VGND": 0, "VNB": 0, "VPB": "kit_pb", "VPWR": "kit_pwr", OUTPUT: "kit_x"}
        nodes.update({port.upper(): 0 for port in kit_ports if port.upper() not in nodes})
        lines.append(instance("xkit", kit_ports, nodes, gate.counterpart))

    # Release, hold, then measure NULL leakage
    lines += ["", ".control", "set num_threads=1", f"tran {STEP_NS}n {WINDOW_US}u",
              "let last = length(time) - 1"]
    for k in range(len(cases)):
        for node in (f"s{k}_x", f"s{k}_xb"):
            lines.append(f"meas tran late_{node} find v({node}) at={LATE_US}u")
    hold, leakage = printed(gate, cases)
    lines += [f"print {' '.join(group)}" for group in hold]
    lines += ["op"]
    lines += [f"print {' '.join(group)}" for group in leakage]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed(gate, cases):
    """The values that the deck prints, one print command a group: the transient's end, then the NULL op."""
    hold = [("time[last]", "v(release)[last]")]
    hold += [(f"v(s{k}_x)[last]", f"v(s{k}_xb)[last]") for k in range(len(cases))]
    leakage = [("i(vnull_pwr)", "i(vnull_pb)")]
    if gate.counterpart:
        leakage.append(("i(vkit_pwr)", "i(vkit_pb)"))
    return hold, leakage


def names(gate, cases):
    """Every value read from the log: the printed ones and the late values that each measure prints itself."""
    late = [f"late_s{k}_{node}" for k in range(len(cases)) for node in ("x", "xb")]
    return [name for groups in printed(gate, cases) for group in groups for name in group] + late


# Figures

def check_release(values):
    """The transient must reach the end of its window, where every forcing conductance is zero."""
    end, release = values["time[last]"], values["v(release)[last]"]
    if abs(end - WINDOW_US * 1e-6) > 1e-12 or release != 0:
        raise DcBenchError(f"the hold transient ended at {end * 1e6:g} us with the forcing at {release:g}, "
                           f"not at {WINDOW_US} us with it at 0")


def check_settled(values, cases, vdd):
    """Every X and xb must have stopped moving over the last quarter of the window."""
    for k in range(len(cases)):
        for node in (f"s{k}_x", f"s{k}_xb"):
            moved = abs(values[f"v({node})[last]"] - values[f"late_{node}"])
            if moved > SETTLED * vdd:
                raise DcBenchError(f"{node} still moved {moved * 1e3:.1f} mV after {LATE_US} us, so its state is undecided")


def leakage_pw(values, prefix, vdd):
    """VDD times the current drawn from VPWR and VPB, in pW."""
    drawn = -(values[f"i(v{prefix}_pwr)"] + values[f"i(v{prefix}_pb)"])
    return vdd * drawn * 1e12


def error_pct(liberty_pw, bench_pw):
    return abs(liberty_pw - bench_pw) / bench_pw * 100


# Liberty

def null_levels(gate):
    """Every input low, and the internal node low with X, since NULL resets X."""
    return {name: 0 for name in gate.inputs} | {INTERNAL: 0}


def liberty_null(cell, gate, paths):
    """The one leakage_power group of the cell that is true at NULL, and the Liberty that holds it."""
    libraries = [(path, libfile.read(path)) for path in paths]
    holders = [(path, library) for path, library in libraries if cell in libfile.cell_names(library)]
    listed = ", ".join(str(path) for path in paths)
    if not holders:
        raise DcBenchError(f"cell {cell} is in no Liberty of the corner: {listed}")
    if len(holders) > 1:
        raise DcBenchError(f"cell {cell} is in {len(holders)} Liberty files of the corner, not one: {listed}")
    path, library = holders[0]

    # Find the groups true with every input and IQ low
    levels = null_levels(gate)
    groups = libfile.leakages(library, libfile.cell(library, cell, path), path)
    for group in groups:
        if group.when is None:
            raise DcBenchError(f"Liberty {path} gives {cell} a leakage_power group with no when")
    try:
        true = [group for group in groups if libfile.evaluate(group.when, levels)]
    except libfile.LibertyError as error:
        raise DcBenchError(f"Liberty {path} cell {cell}: {error}") from None
    if not true:
        raise DcBenchError(f"the Liberty has no NULL state for {cell}: no leakage_power when of {path} "
                           f"holds with {' '.join(f'{name}0' for name in levels)}")
    if len(true) > 1:
        raise DcBenchError(f"Liberty {path} gives {cell} {len(true)} leakage_power groups at NULL "
                           f"({', '.join(group.when for group in true)}), not one")
    if true[0].pw <= 0:
        raise DcBenchError(f"Liberty {path} gives {cell} {true[0].pw:.4g} pW at NULL ({true[0].when}), which is no leakage")
    return true[0], path


# Bench

def run(cell, kit_netlists):
    gate = gates.for_cell(cell)
    signoff = corners.from_signoff()
    corner, vdd, folder = signoff.corner.name, signoff.corner.vdd, signoff.folder
    print(f"dc {cell} {corner}: VDD {vdd:g} V, {signoff.corner.temperature:g} C, gmin {signoff.gmin} "
          f"from {signoff.header.name}", flush=True)

    # Read the NULL leakage of the corner's Liberty
    null, liberty = liberty_null(cell, gate, corners.corner_libraries(corner, CONFIG))
    print(f"dc {cell} {corner}: Liberty NULL leakage {null.pw:.6g} pW, when {null.when} in {liberty}", flush=True)

    # Copy the cell with xb as a port
    ports, body = netlist.flat(signoff.netlist, cell)
    check_ports(cell, ports, gate.inputs)
    probe = folder / f"{cell}_{INNER}.spice"
    probe.write_text(netlist.probe_copy(cell, ports, body, INNER))

    # Find the kit counterpart
    kit_netlist, kit_ports = None, []
    if gate.counterpart:
        kit_netlist = (Path(kit_netlists) / f"{gate.counterpart}.spice").resolve()
        if not kit_netlist.is_file():
            raise DcBenchError(f"kit netlist {kit_netlist} not found, make kit-extract writes it")
        kit_ports, _ = netlist.flat(kit_netlist, gate.counterpart)

    # Release and hold every state in one transient, then take the NULL operating point
    cases = states(gate)
    title = f"{cell} hold and NULL leakage at {corner}"
    paths = (signoff.header.resolve(), signoff.netlist.resolve(), probe.resolve(), kit_netlist)
    text = deck(cell, gate, cases, vdd, paths, ports, kit_ports, title)
    held = sum(state.held for state in cases)
    print(f"dc {cell} {corner}: {len(cases)} states ({held} held) in one ngspice run, held for {WINDOW_US} us, "
          f"log {folder / DECK}.log", flush=True)
    session = runner.run(text, folder, DECK, names(gate, cases))
    print(f"dc {cell} {corner}: ngspice took {session.seconds:.1f} s, {session.cpu_seconds:.1f} s of CPU", flush=True)
    values = session.values
    check_release(values)
    check_settled(values, cases, vdd)

    # Judge each state
    failures = 0
    for k, state in enumerate(cases):
        x, xb = values[f"v(s{k}_x)[last]"], values[f"v(s{k}_xb)[last]"]
        passed = holds(state, x, xb, vdd)
        failures += not passed
        verdict = "pass" if passed else "FAIL"
        print(f"state: {verdict} {state.label(gate.inputs)} ({state.kind()}): X {x:.2f} V, xb {xb:.2f} V", flush=True)

    # Leakage at NULL
    figures = {"state_failures": failures, "hold_states": held}
    ours = leakage_pw(values, "null", vdd)
    if ours <= 0:
        raise DcBenchError(f"{cell} at NULL draws {ours:.4g} pW, which is not a leakage")
    figures["null_leakage_pw"] = ours
    figures["null_leakage_liberty_pw"] = null.pw
    figures["null_leakage_error_pct"] = error_pct(null.pw, ours)
    if gate.counterpart:
        kit = leakage_pw(values, "kit", vdd)
        if kit <= 0:
            raise DcBenchError(f"{gate.counterpart} at NULL draws {kit:.4g} pW, which is not a leakage")
        figures["kit_null_leakage_pw"] = kit
        figures["null_leakage_ratio"] = ours / kit
    return figures


def parser():
    top = argparse.ArgumentParser(prog="python -m otter_lint.bench.dc", description="Hold and NULL leakage bench of one threshold gate, run by signoff.")
    top.add_argument("cell", help="gate to simulate, e.g. otter_ncl__th22_1")
    top.add_argument("--kit-netlists", default=KIT_NETLISTS, help="folder of the extracted kit cells (default: %(default)s)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = run(args.cell, args.kit_netlists)
    except FAILURES as error:
        print_failure("dc", args.cell, error)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
