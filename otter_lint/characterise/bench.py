# Characterisation bench

from dataclasses import dataclass, field

INNER = "xb"
OUTPUT = "X"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
FORCE_SIEMENS = 0.01

# Far end of every PWL, past any run
END_S = 1.0

# Run each transient a little past its last measurement, which ngspice refuses at the very end
TAIL = 0.01


class BenchError(ValueError):
    pass


def number(value):
    return f"{value:.9g}"


class Wave:
    """Levels of one input over a run, as a straight ramp between held levels."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, start_ns, level, ramp_ns):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return self
        if start_ns < last_time or ramp_ns <= 0:
            raise BenchError(f"an edge at {start_ns} ns with a ramp of {ramp_ns} ns goes back in time")
        self.points += [(start_ns, last_level), (start_ns + ramp_ns, level)]
        return self

    def pwl(self, vdd):
        """The alter vector of this wave, in seconds and volts."""
        points = self.points + [(END_S * 1e9, self.level)]
        return " ".join(f"{number(time * 1e-9)} {number(level * vdd)}" for time, level in points)


def move_high(waves, inputs, vector, start_ns, level, ramp_ns):
    """Move every input that is high in vector to level."""
    for name, high in zip(inputs, vector):
        if high:
            waves[name].move(start_ns, level, ramp_ns)


@dataclass
class Run:
    """One transient of the session: input waves, load, release of xb, and the figures it prints."""
    name: str
    kind: str
    stop_ns: float
    step_ns: float
    max_step_ns: float
    waves: dict
    load_pf: float
    pin: str = ""
    vector: tuple = ()
    state: int = 0
    slew: int = 0
    load: int = 0
    times: dict = field(default_factory=dict)
    release: tuple | None = None
    measures: list = field(default_factory=list)
    fall_vector: tuple | None = None

    def measure(self, quantity, text):
        """Add one ngspice measurement, printed as NAME = value."""
        name = f"{self.name}_{quantity}"
        self.measures.append((name, text))
        return name

    def value(self, values, quantity):
        return values[f"{self.name}_{quantity}"]


def node(pin):
    return f"in_{pin.lower()}"


def source(pin):
    return f"vin_{pin.lower()}"


def deck(title, header, probe, cell, ports, inputs, vdd, runs, inner=INNER):
    """One ngspice deck that runs every transient of a cell at one corner.

    With inner, probe holds CELL_INNER, the cell with its inner node as the last port, which each run can tie
    to a rail and release. A cell without hysteresis has no state to set, so inner is None and probe is the
    cell's own netlist.
    """
    missing = sorted((set(SUPPLIES) | set(inputs) | {OUTPUT}) - {port.upper() for port in ports})
    if missing:
        raise BenchError(f"{cell} has no port {', '.join(missing)}")
    extra = sorted({port.upper() for port in ports} - set(SUPPLIES) - set(inputs) - {OUTPUT})
    if extra:
        raise BenchError(f"{cell} has ports {', '.join(extra)} that the bench does not drive")

    # Supplies, inputs, load and the release of the inner node
    level = number(vdd)
    lines = [f"* {title}", f".include {header}", f".include {probe}", ".option method=gear", ""]
    lines += [f"vvpwr vpwr 0 {level}", f"vvpb vpb 0 {level}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    lines += [f"{source(pin)} {node(pin)} 0 pwl(0 0 {END_S:g} 0)" for pin in inputs]
    lines.append("cload x 0 1e-15")
    if inner:
        lines += [f"vtarget target 0 pwl(0 0 {END_S:g} 0)", f"vrelease release 0 pwl(0 0 {END_S:g} 0)",
                  f"bforce {inner} 0 i=v(release)*{FORCE_SIEMENS:g}*(v({inner})-v(target))"]
    nets = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb", OUTPUT: "x"}
    nets.update({pin: node(pin) for pin in inputs})
    instance = ["xdut"] + [nets[port.upper()] for port in ports]
    lines.append(" ".join(instance + [inner, f"{cell}_{inner}"] if inner else instance + [cell]))

    # Run every transient in turn
    saved = ["v(x)"] + ([f"v({inner})", "v(release)"] if inner else []) + ["i(vvpwr)", "i(vvpb)"]
    saved += [f"v({node(pin)})" for pin in inputs] + [f"i({source(pin)})" for pin in inputs]
    lines += ["", ".control", "set num_threads=1", f"save {' '.join(saved)}"]
    for run in runs:
        if run.release and not inner:
            raise BenchError(f"run {run.name} releases an inner node, but {cell} is simulated without one")
        lines.append(f"* {run.name}")
        for pin in inputs:
            lines.append(f"alter @{source(pin)}[pwl] = [ {run.waves[pin].pwl(vdd)} ]")
        lines.append(f"alter cload = {number(run.load_pf * 1e-12)}")
        if inner:
            target, release = run.release or (Wave(0), Wave(0))
            lines += [f"alter @vtarget[pwl] = [ {target.pwl(vdd)} ]", f"alter @vrelease[pwl] = [ {release.pwl(1)} ]"]
        stop = run.stop_ns * (1 + TAIL)
        lines.append(f"tran {number(run.step_ns * 1e-9)} {number(stop * 1e-9)} 0 {number(run.max_step_ns * 1e-9)}")
        for name, text in run.measures:
            lines += [f"meas tran m_{name} {text}", f"let {name} = m_{name}", f"print {name}"]
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def expected(runs):
    return [name for run in runs for name, _ in run.measures]
