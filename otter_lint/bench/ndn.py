# NULL-DATA-NULL bench

import argparse
import dataclasses
import shutil
import subprocess
import sys
import time
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

import numpy

from otter_lint import gates, libfile
from otter_lint.bench import OUTPUT, PortError, check_ports, print_failure, print_figures
from otter_lint.characterise import grid as grids
from otter_lint.characterise import verilog as timing
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.spice import corners, netlist, runner

MARGIN = 0.1
DECK = "ndn"
WAVE = "ndn_x.txt"
TOP = "ndn_tb"
VECTORS = "ndn_vectors.txt"
SLOW_PROCESS = "ss"
CONFIG = corners.CONFIG
SHOWN = 20

# Give each step its input ramp and then twice the cell's slowest delay and output transition at ss, so that
# both corners settle with room. A step that has still not settled at the end of its window is a mismatch.
WINDOW_DELAYS = 2
WINDOW_GRAIN_NS = Decimal("0.1")

# Cap the time step at a fiftieth of the window, about a quarter of the slowest output transition at ss.
# A hundredth took twice the time on TH34w2 and moved its slowest settling by 15 ps.
POINTS_PER_WINDOW = 50

# Match a step's edge and end to the time points that the PWL corners put there
TIME_TOLERANCE_S = 1e-12

# Print 16 digits, because at the default 9 a run of 20 us prints time to 0.1 ps only, and ngspice takes
# far smaller steps at a breakpoint, which then print as equal times
DIGITS = 15


class NdnBenchError(RuntimeError):
    pass


FAILURES = (NdnBenchError, PortError, OSError, runner.NgspiceError, netlist.NetlistError, corners.CornerError, gates.GateError,
            libfile.LibertyError, CharacteriseError)


# Sequences

@dataclasses.dataclass(frozen=True)
class Step:
    sequence: int
    pin: str
    level: int
    vector: tuple
    before: int
    expected: int
    kind: str

    def label(self, inputs):
        levels = " ".join(f"{name}{level}" for name, level in zip(inputs, self.vector))
        return f"sequence {self.sequence}, {self.pin} {'rises' if self.level else 'falls'} to {levels}"


def kind(gate, vector):
    """Set at or above the threshold, hold where X keeps its value, reset elsewhere (NULL)."""
    if gate.sets(vector):
        return "set"
    return "hold" if gate.holds(vector) else "reset"


def steps(gate):
    """Every step of every NULL-DATA-NULL sequence, in order, with X before and after from the gate's facts."""
    found = []
    for number, (rising, falling) in enumerate(gate.sequences(), 1):
        vector, state = [0] * len(gate.inputs), 0
        for positions, level in ((rising, 1), (falling, 0)):
            for position in positions:
                vector[position] = level
                after = gate.next(tuple(vector), state)
                found.append(Step(number, gate.inputs[position], level, tuple(vector), state, after, kind(gate, tuple(vector))))
                state = after
        if state != 0:
            raise NdnBenchError(f"{gate.family} sequence {number} ends at NULL with X {state}, so NULL does not reset it")
    return found


def counts(gate, cases):
    found = {"sequences": len(gate.sequences()), "steps": len(cases)}
    for name in ("set", "hold", "reset"):
        found[f"{name}_steps"] = sum(step.kind == name for step in cases)
    return found


# Window from the slow corner's Liberty

@dataclasses.dataclass(frozen=True)
class Window:
    slew_ns: float
    load_pf: float
    ramp_ns: float
    delay_ns: float
    transition_ns: float
    window_ns: float
    max_step_ns: float


def slow_libraries(config=CONFIG):
    """The lib files of every corner of the signoff file whose process is ss."""
    found = []
    for corner in corners.signoff_corners(config):
        if corner.process == SLOW_PROCESS:
            found += corners.corner_libraries(corner.name, config)
    if not found:
        raise NdnBenchError(f"{config} has no corner of process {SLOW_PROCESS} to take the window from")
    return found


def slowest(cell, paths):
    """The slowest cell delay and output transition of a cell, and the slew and load they were taken at,
    at the grid point of the Verilog timing models, over the Liberty files given."""
    delays, transitions, points = [], [], set()
    holders = 0
    for path in paths:
        library = timing.read_liberty(path)
        if cell not in libfile.cell_names(library):
            continue
        holders += 1
        group = libfile.cell(library, cell, path)
        for pin in group.get_groups("pin"):
            for arc in pin.get_groups("timing"):
                where = f"Liberty {path} cell {cell} pin {libfile.text(pin.args[0]) if pin.args else ''}"
                for name, into in (("cell_rise", delays), ("cell_fall", delays),
                                   ("rise_transition", transitions), ("fall_transition", transitions)):
                    value, slew, load = timing.entry(library, arc, name, (timing.SLEW_ENTRY, timing.LOAD_ENTRY), where)
                    into.append(float(value))
                    points.add((float(slew), float(load)))
    listed = ", ".join(str(path) for path in paths)
    if not holders:
        raise NdnBenchError(f"cell {cell} is in none of the slow corner's Liberty files: {listed}")
    if not delays:
        raise NdnBenchError(f"cell {cell} has no timing arc in {listed}")
    if len(points) != 1:
        raise NdnBenchError(f"the tables of {cell} in {listed} are indexed differently: {sorted(points)}")
    if min(delays) <= 0 or min(transitions) <= 0:
        raise NdnBenchError(f"cell {cell} has a delay or transition of zero or below in {listed}")
    (slew, load), = points
    return max(delays), max(transitions), slew, load


def window(delay_ns, transition_ns, slew_ns, load_pf):
    ramp = grids.ramp_ns(slew_ns)
    raw = Decimal(repr(ramp + WINDOW_DELAYS * (delay_ns + transition_ns)))
    length = float((raw / WINDOW_GRAIN_NS).to_integral_value(ROUND_CEILING) * WINDOW_GRAIN_NS)
    return Window(slew_ns, load_pf, ramp, delay_ns, transition_ns, length, length / POINTS_PER_WINDOW)


# Deck

def edge_times(cases, span):
    """The start of each step's input edge in ns, after one window at NULL."""
    return [span.window_ns * (k + 1) for k in range(len(cases))]


def stop_ns(cases, span):
    return span.window_ns * (len(cases) + 1)


def nanoseconds(value):
    return f"{value:.6f}n"


def pwl(pin, cases, starts, ramp_ns, vdd):
    """The PWL points of one input, as deck lines."""
    points = [(0.0, 0.0)]
    for step, start in zip(cases, starts):
        if step.pin == pin:
            points += [(start, (1 - step.level) * vdd), (start + ramp_ns, step.level * vdd)]
    pairs = [f"{nanoseconds(moment)} {level:g}" for moment, level in points]
    return ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]


def deck(cell, gate, cases, span, vdd, paths, ports, title):
    header, cells = paths
    starts = edge_times(cases, span)
    lines = [f"* {title}", f".include {header}", f".include {cells}", ".option method=gear", ""]

    # Supplies, inputs and load
    lines += [f"vvpwr vpwr 0 {vdd:g}", f"vvpb vpb 0 {vdd:g}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    for pin in gate.inputs:
        lines.append(f"vin_{pin.lower()} in_{pin.lower()} 0 pwl(")
        lines += pwl(pin, cases, starts, span.ramp_ns, vdd)
        lines.append("+ )")
    lines.append(f"cload x 0 {span.load_pf:g}p")
    nets = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb", OUTPUT: "x"}
    nets.update({pin: f"in_{pin.lower()}" for pin in gate.inputs})
    lines.append(" ".join(["xdut"] + [nets[port.upper()] for port in ports] + [cell]))

    # Run every sequence in one transient and keep X
    step = nanoseconds(span.max_step_ns)
    lines += ["", ".control", "set num_threads=1", f"set numdgt={DIGITS}", f"tran {step} {nanoseconds(stop_ns(cases, span))} 0 {step}",
              f"wrdata {WAVE} v(x)", "let last = length(time) - 1", "let points = length(time)",
              "print time[last]", "print points", ".endc", ".end", ""]
    return "\n".join(lines)


# Waveform

def read_wave(path, stop_s):
    """Time and X of the run, checked to rise from 0 to the end of the run."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NdnBenchError(f"waveform {path} cannot be read ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise NdnBenchError(f"waveform {path} holds {data.shape} values, not rows of time and X")
    if not numpy.all(numpy.isfinite(data)):
        raise NdnBenchError(f"waveform {path} holds a value that is no number")
    times, x = data[:, 0], data[:, 1]
    if numpy.any(numpy.diff(times) <= 0):
        raise NdnBenchError(f"waveform {path} has time points out of order")
    if abs(times[0]) > TIME_TOLERANCE_S or abs(times[-1] - stop_s) > TIME_TOLERANCE_S:
        raise NdnBenchError(f"waveform {path} runs from {times[0]:g} s to {times[-1]:g} s, not from 0 to {stop_s:g} s")
    return times, x


@dataclasses.dataclass(frozen=True)
class Reading:
    value: int | None
    settle_ns: float | None
    crossings: int = 0


def point(times, moment_s, what):
    """The index of the time point at a step's edge or end, which the PWL corners put there."""
    index = int(numpy.searchsorted(times, moment_s - TIME_TOLERANCE_S))
    if index >= len(times) or abs(times[index] - moment_s) > TIME_TOLERANCE_S:
        raise NdnBenchError(f"the waveform has no time point at the {what}, {moment_s * 1e9:.4f} ns")
    return index


def read_step(times, x, start_s, end_s, vdd):
    """The rail that X has settled within 10 % of at the end of a window, when it last came within it, and how
    often X crossed half VDD in the window."""
    first, last = point(times, start_s, "edge of a step"), point(times, end_s, "end of a step's window")
    segment, moments = x[first:last + 1], times[first:last + 1]

    # Count crossings of half VDD
    sides = numpy.sign(segment - vdd / 2)
    sides = sides[sides != 0]
    crossings = int(numpy.count_nonzero(sides[1:] != sides[:-1]))

    # Take the rail that X ends within 10 % of, on either side
    rails = [level for level in (0, 1) if abs(segment[-1] - level * vdd) <= MARGIN * vdd]
    if not rails:
        return Reading(None, None, crossings)
    value = rails[0]
    inside = numpy.abs(segment - value * vdd) <= MARGIN * vdd

    # Find where X last entered the band, between the last point outside it and the next one
    outside = numpy.nonzero(~inside)[0]
    if outside.size == 0:
        return Reading(value, 0.0, crossings)
    k = int(outside[-1])
    edge = value * vdd + (MARGIN * vdd if segment[k] > value * vdd else -MARGIN * vdd)
    share = (edge - segment[k]) / (segment[k + 1] - segment[k])
    return Reading(value, (moments[k] + share * (moments[k + 1] - moments[k]) - start_s) * 1e9, crossings)


# Icarus Verilog

def testbench(cell, gate, count):
    width = len(gate.inputs)
    connections = ", ".join(f".{pin}(inputs[{width - 1 - k}])" for k, pin in enumerate(gate.inputs))
    return "\n".join([
        f"// NULL-DATA-NULL vectors of {cell}, written by otter_lint.bench.ndn",
        "`timescale 1ns / 1ps",
        f"module {TOP};",
        f"    reg [{width - 1}:0] vectors [0:{count - 1}];",
        f"    reg [{width - 1}:0] inputs;",
        f"    wire {OUTPUT};",
        "    integer k;",
        "",
        f"    {cell} dut ({connections}, .{OUTPUT}({OUTPUT}));",
        "",
        "    initial begin",
        f"        $readmemb(\"{VECTORS}\", vectors);",
        f"        for (k = 0; k < {count}; k = k + 1) begin",
        "            inputs = vectors[k];",
        "            #10;",
        f"            $display(\"{TOP}: %0d %b\", k, {OUTPUT});",
        "        end",
        f"        $display(\"{TOP}: done\");",
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise NdnBenchError(f"{name} not found on PATH, install Icarus Verilog")
    return path


def parse_icarus(text, count):
    """X after each vector, as 0, 1, x or z, from the testbench's lines."""
    values, done = [], False
    for number, line in enumerate(text.splitlines(), 1):
        lowered = line.lower()
        if "warning" in lowered or "error" in lowered:
            raise NdnBenchError(f"vvp output line {number}: {line.strip()}")
        if not line.startswith(f"{TOP}:"):
            continue
        fields = line.split()
        if done:
            raise NdnBenchError(f"vvp output line {number} follows the done line: {line.strip()}")
        if fields == [f"{TOP}:", "done"]:
            done = True
            continue
        if len(fields) != 3 or fields[1] != str(len(values)) or fields[2].lower() not in ("0", "1", "x", "z"):
            raise NdnBenchError(f"unparsed vvp output line {number}: {line.strip()}")
        values.append(fields[2].lower())
    if not done or len(values) != count:
        raise NdnBenchError(f"vvp printed X for {len(values)} of {count} vectors{'' if done else ' and no done line'}")
    return values


def icarus(cell, gate, model, cases, folder):
    """X of the Verilog model after the starting NULL and after each step."""
    model = Path(model).resolve()
    if not model.is_file():
        raise NdnBenchError(f"Verilog model {model} not found")
    vectors = [(0,) * len(gate.inputs)] + [step.vector for step in cases]
    (folder / VECTORS).write_text("".join("".join(str(level) for level in vector) + "\n" for vector in vectors))
    bench = folder / f"{TOP}.v"
    bench.write_text(testbench(cell, gate, len(vectors)))

    # Compile and run without -gspecify, so the model switches at once
    compiled = folder / f"{TOP}.vvp"
    compiled.unlink(missing_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(compiled), str(bench), str(model)],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    # Refuse a warning too, such as a port of another width than the testbench's
    printed = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or not compiled.is_file() or printed:
        shown = " | ".join(printed.splitlines()[:5]) or "no output"
        raise NdnBenchError(f"iverilog exited {result.returncode} on {model}: {shown}")
    result = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / f"{TOP}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NdnBenchError(f"vvp exited {result.returncode} on {compiled}")
    return parse_icarus(result.stdout + result.stderr, len(vectors))


# Judging

def judge(cases, model, readings):
    """Mismatches of the circuit against the model, and of the model against the gate's facts.

    model and readings start with the NULL before the first step.
    """
    mismatches, model_mismatches = [], []
    expected = [0] + [step.expected for step in cases]
    for k, (value, reading) in enumerate(zip(model, readings)):
        if value not in ("0", "1"):
            mismatches.append((k, f"the model gives X {value}"))
            continue
        if int(value) != expected[k]:
            model_mismatches.append((k, f"the model gives X {value}, the gate's facts {expected[k]}"))
        if reading.value is None:
            mismatches.append((k, "X did not settle within 10 % of a rail in its window"))
            continue
        if reading.value != int(value):
            mismatches.append((k, f"X settled at {reading.value}, the model gives {value}"))
            continue

        # Judge the way there, where the step began on the model's rail; the run starts at NULL with X low
        before = model[k - 1] if k else "0"
        began = readings[k - 1].value if k else 0
        if before not in ("0", "1") or began != int(before):
            continue
        if before == value and reading.settle_ns > 0:
            mismatches.append((k, f"X left its rail for {reading.settle_ns:.3f} ns where the model holds it at {value}"))
        elif before != value and reading.crossings != 1:
            mismatches.append((k, f"X crossed half VDD {reading.crossings} times where the model changes it once"))
    return mismatches, model_mismatches


def described(k, cases, inputs):
    return "the starting NULL" if k == 0 else cases[k - 1].label(inputs)


# Bench

def verilog_model(cell, config=CONFIG):
    entries = [entry for entry in corners.read_toml(config, "signoff file").get("cell", [])
               if isinstance(entry, dict) and entry.get("name") == cell]
    if len(entries) != 1 or not isinstance(entries[0].get("verilog"), str):
        raise NdnBenchError(f"{config} gives {cell} no single [[cell]] with a verilog model")
    return corners.REPOSITORY / entries[0]["verilog"]


def run(cell, signoff, model, slow):
    began = time.monotonic()
    gate = gates.for_cell(cell)
    corner, vdd, folder = signoff.corner.name, signoff.corner.vdd, signoff.folder.resolve()
    cases = steps(gate)
    figures = counts(gate, cases)
    print(f"ndn {cell} {corner}: VDD {vdd:g} V, {signoff.corner.temperature:g} C, {figures['sequences']} sequences, "
          f"{figures['steps']} steps ({figures['set_steps']} set, {figures['hold_steps']} hold, "
          f"{figures['reset_steps']} reset)", flush=True)

    # Take the window from the slowest delay at ss
    delay, transition, slew, load = slowest(cell, slow)
    span = window(delay, transition, slew, load)
    print(f"ndn {cell} {corner}: slowest delay {delay:.4g} ns and transition {transition:.4g} ns at ss "
          f"(slew {slew:g} ns, load {load:g} pF), so a window of {span.window_ns:g} ns with a ramp of "
          f"{span.ramp_ns:.4g} ns and a largest step of {span.max_step_ns:g} ns", flush=True)

    # Run the model
    model_values = icarus(cell, gate, model, cases, folder)
    print(f"ndn {cell} {corner}: Icarus ran {len(model_values)} vectors on {model}", flush=True)

    # Run the circuit, every sequence in one transient
    ports, _ = netlist.flat(signoff.netlist, cell)
    check_ports(cell, ports, gate.inputs)
    title = f"{cell} NULL-DATA-NULL at {corner}"
    text = deck(cell, gate, cases, span, vdd, (signoff.header.resolve(), signoff.netlist.resolve()), ports, title)
    stop = stop_ns(cases, span)
    print(f"ndn {cell} {corner}: one ngspice run of {stop / 1000:g} us, log {folder / DECK}.log", flush=True)
    (folder / WAVE).unlink(missing_ok=True)
    session = runner.run(text, folder, DECK, ["time[last]", "points"])
    print(f"ndn {cell} {corner}: ngspice took {session.seconds:.1f} s, {session.cpu_seconds:.1f} s of CPU, "
          f"{session.values['points']:.0f} time points", flush=True)
    times, x = read_wave(folder / WAVE, stop * 1e-9)
    if abs(session.values["time[last]"] - stop * 1e-9) > TIME_TOLERANCE_S or session.values["points"] != len(times):
        raise NdnBenchError(f"ngspice printed an end of {session.values['time[last]']:g} s and "
                            f"{session.values['points']:g} time points, but its waveform ends at {stop * 1e-9:g} s "
                            f"with {len(times)}")

    # Read X at the end of every window
    starts = [0.0] + edge_times(cases, span)
    readings = [read_step(times, x, start * 1e-9, (start + span.window_ns) * 1e-9, vdd) for start in starts]
    mismatches, model_mismatches = judge(cases, model_values, readings)
    for k, reason in (mismatches + model_mismatches)[:SHOWN]:
        print(f"mismatch: {described(k, cases, gate.inputs)}: {reason}", flush=True)
    shown = len(mismatches) + len(model_mismatches)
    if shown > SHOWN:
        print(f"mismatch: and {shown - SHOWN} more", flush=True)

    # Slowest settling of X after an edge
    settled = [(reading.settle_ns, k) for k, reading in enumerate(readings) if reading.settle_ns]
    if settled:
        slowest_ns, k = max(settled)
        print(f"ndn {cell} {corner}: slowest settling {slowest_ns:.4g} ns of the {span.window_ns:g} ns window, "
              f"at {described(k, cases, gate.inputs)}", flush=True)
        figures["slowest_settle_ns"] = slowest_ns
    figures.update(mismatches=len(mismatches), model_mismatches=len(model_mismatches), window_ns=span.window_ns,
                   max_step_ns=span.max_step_ns)
    print(f"ndn {cell} {corner}: done, {figures['sequences']} sequences, {figures['steps']} steps "
          f"({figures['set_steps']} set, {figures['hold_steps']} hold, {figures['reset_steps']} reset), "
          f"{len(mismatches)} mismatches, {len(model_mismatches)} model mismatches, "
          f"{time.monotonic() - began:.1f} s", flush=True)
    return figures


def parser():
    top = argparse.ArgumentParser(prog="python -m otter_lint.bench.ndn",
                                  description="NULL-DATA-NULL bench of one threshold gate against its Verilog model, run by signoff.")
    top.add_argument("cell", help="gate to simulate, e.g. otter_ncl__th22_1")
    top.add_argument("--model", type=Path, help="Verilog model to compare with (default: the cell's verilog in the signoff file)")
    top.add_argument("--slow-lib", type=Path, action="append",
                     help="Liberty to take the window from (default: the lib files of the signoff file's ss corner)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        signoff = corners.from_signoff()
        model = args.model or verilog_model(args.cell)
        figures = run(args.cell, signoff, model, args.slow_lib or slow_libraries())
    except FAILURES as error:
        print_failure("ndn", args.cell, error)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
