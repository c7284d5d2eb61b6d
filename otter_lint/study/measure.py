# Cell measurements

from dataclasses import dataclass, field
from pathlib import Path

import numpy

from otter_lint.spice import netlist
from otter_lint.spice.netlist import RAILS, format_number
from otter_lint.study.leakage import (
    OUTPUT, Bench, Leakage, LeakageError, inputs, null_bench, null_state, off_paths, path_subckt, read_null,
    read_power,
)
from otter_lint.study.settings import SWITCHED

RAMP_PS = 50.0
RAMP_SHARE = 0.6
LOAD_FF = 5.0
PERIOD_NS = 5.0
STEP_PS = 1.0
SETTLED = 0.01
HAND_TOLERANCE = 0.10
LEVEL_TOLERANCE = 0.10

# Events of the arc bench, in periods: side inputs set, A rises, side inputs changed, A falls, end
SIDE_RISE, A_RISE, SIDE_FALL, A_FALL, END = 1, 2, 3, 4, 5

ARC_VALUES = (
    "rise_delay", "fall_delay", "rise_settle", "fall_settle",
    "rise_charge_vpwr", "rise_charge_vpb", "fall_charge_vpwr", "fall_charge_vpb",
    "x_before_rise", "x_before_fall", "x_at_end",
)


class MeasureError(RuntimeError):
    pass


@dataclass
class Measurement:
    label: str
    cell: str
    corner: str
    vdd: float
    leakage: Leakage
    reference_pw: float
    paths: list
    rise_delay_ps: float
    fall_delay_ps: float
    rise_energy_fj: float
    fall_energy_fj: float
    rise_window_ps: float
    fall_window_ps: float
    deck: Path
    wave: Path
    seconds: float
    devices: dict = field(default_factory=dict)

    @property
    def paths_pw(self):
        return sum(power for _, power in self.paths)

    @property
    def hand_error(self):
        return self.paths_pw / self.leakage.power_pw - 1

    @property
    def hand_ok(self):
        return abs(self.hand_error) <= HAND_TOLERANCE


def ramp_ns():
    return RAMP_PS / RAMP_SHARE / 1000


def edge_time(period):
    return period * PERIOD_NS * 1e-9


def waveform(changes):
    """PWL points from a start of 0 and (period, level) changes, each a full-swing ramp."""
    points = [(0.0, 0)]
    for period, level in changes:
        if level == points[-1][1]:
            continue
        start = edge_time(period)
        points += [(start, points[-1][1]), (start + ramp_ns() * 1e-9, level)]
    return points


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{time:.9g} {level * vdd:.9g}" for time, level in points) + ")"


def input_changes(cell, port):
    if port == SWITCHED:
        return [(A_RISE, 1), (A_FALL, 0)]
    return [(SIDE_RISE, cell.rise.get(port, 0)), (SIDE_FALL, cell.fall.get(port, 0))]


class Job:
    """One cell at one corner: NULL leakage, the hand check, both arcs and the gmin shift, in one session."""

    def __init__(self, label, cell, subckt, path, corner, options, models, reference_gmin, folder, name_of=str):
        self.label = label
        self.cell = cell
        self.subckt = subckt
        self.corner = corner
        self.folder = Path(folder)
        self.name_of = name_of
        self.state = null_state(subckt, cell.hints)
        self.bench = Bench(corner, options, models, f"{label} measurements at {corner.name}")
        self.wave = self.folder / f"{corner.name}.wave.txt"
        vdd = corner.vdd
        bench = self.bench

        # Place the cell at NULL and every leakage path alone
        control = ["op"] + null_bench(bench, "c", subckt, path, self.state, cell.hints)
        self.paths = []
        for number, names in enumerate(off_paths(subckt, self.state)):
            part = path_subckt(subckt, names, self.state, f"{subckt.name}__path{number}")
            # Name the file by corner, because the corners of one cell run at once in this folder
            part_path = netlist.write(part, self.folder / f"{part.name}.{corner.name}.spice", f"{part.name}, one NULL leakage path")
            part_label = f"p{number}"
            bench.place(part_label, part, part_path, {port: self.state.values[port] for port in part.ports})
            control += bench.power(part_label)
            self.paths.append((part_label, names))

        # Place the arc bench
        if SWITCHED not in subckt.ports:
            raise MeasureError(f"{label} has no input {SWITCHED}")
        levels = {port: level for port, level in RAILS.items() if port in subckt.ports}
        nets = dict(zip(subckt.ports, bench.place("a", subckt, path, levels, cell.hints)))
        for port in inputs(subckt):
            bench.elements.append(f"va_in_{port.lower()} {nets[port]} 0 {pwl(waveform(input_changes(cell, port)), vdd)}")
        bench.elements.append(f"ca_load {nets[OUTPUT]} 0 {format_number(LOAD_FF)}f")
        switched, output = f"v({nets[SWITCHED]})", f"v({nets[OUTPUT]})"
        supplies = bench.instances["a"][1]

        # Measure both edges
        # The energy window runs from the start of the input ramp until X is within 1 % of
        # its final rail.
        half, top, bottom = vdd / 2, (1 - SETTLED) * vdd, SETTLED * vdd
        rise, fall, end = (f"{edge_time(period) * 1e9:g}n" for period in (A_RISE, A_FALL, END))
        control += [
            f"tran {STEP_PS:g}p {end} 0 {STEP_PS:g}p",
            f"meas tran m_x_before_rise find {output} at={rise}",
            f"meas tran m_x_before_fall find {output} at={fall}",
            f"meas tran m_x_at_end find {output} at={end}",
            f"meas tran m_rise_delay trig {switched} val={half:g} td={rise} rise=1 targ {output} val={half:g} td={rise} rise=1",
            f"meas tran m_fall_delay trig {switched} val={half:g} td={fall} fall=1 targ {output} val={half:g} td={fall} fall=1",
            f"meas tran m_rise_settle when {output}={top:g} rise=1 td={rise}",
            f"meas tran m_fall_settle when {output}={bottom:g} fall=1 td={fall}",
        ]
        for edge, start in (("rise", rise), ("fall", fall)):
            for source in supplies:
                rail = source.split("_", 1)[1]
                control.append(f"meas tran m_{edge}_charge_{rail} integ i({source}) from={start} to=$&m_{edge}_settle")
        for name in ARC_VALUES:
            control += [f"let t_{name} = m_{name}", f"print t_{name}"]
            bench.expected.append(f"t_{name}")
        control.append(f"wrdata {self.wave.name} {switched} {output} " + " ".join(f"i({source})" for source in supplies))

        # Repeat the NULL point at the reference gmin
        control += [f"option gmin={reference_gmin:g}", "op"]
        control += bench.power("c", "p_c_reference")
        bench.control = control

    def submit(self, pool):
        self.future = pool.submit(self.bench.text(), self.folder, self.corner.name, self.bench.expected)
        return self

    def result(self):
        session = self.future.result()
        values = session.values
        vdd = self.corner.vdd
        where = str(session.deck)
        leakage = read_null(values, "c", self.subckt, self.state, vdd, where)
        if leakage.power_pw <= 0:
            raise LeakageError(f"{where}: NULL power {leakage.power_pw:g} pW is not positive")
        arc = {name: values[f"t_{name}"] for name in ARC_VALUES}
        check_arc(arc, vdd, where)

        energies = {}
        for edge, start in (("rise", A_RISE), ("fall", A_FALL)):
            window = arc[f"{edge}_settle"] - edge_time(start)
            charge = arc[f"{edge}_charge_vpwr"] + arc[f"{edge}_charge_vpb"]
            # Subtract the NULL leakage rather than that of the held state before the edge.
            # Both are a few pW, which over a few ns is far below the fJ read.
            energies[edge] = (-vdd * charge - leakage.power_pw * 1e-12 * window) * 1e15, window * 1e12

        paths = [(names, read_power(values, label)) for label, names in self.paths]
        return Measurement(
            self.label, self.cell.name, self.corner.name, vdd, leakage, read_power(values, "c", "p_c_reference"),
            [([self.name_of(name) for name in names], power) for names, power in paths],
            arc["rise_delay"] * 1e12, arc["fall_delay"] * 1e12, energies["rise"][0], energies["fall"][0],
            energies["rise"][1], energies["fall"][1], session.deck, self.wave, session.seconds,
            {self.name_of(name): figures for name, figures in leakage.devices.items()},
        )


def check_arc(arc, vdd, where):
    problems = []
    if arc["x_before_rise"] > LEVEL_TOLERANCE * vdd:
        problems.append(f"X is at {arc['x_before_rise']:.3g} V, not low, before A rises")
    if arc["x_before_fall"] < (1 - LEVEL_TOLERANCE) * vdd:
        problems.append(f"X is at {arc['x_before_fall']:.3g} V, not high, before A falls")
    if arc["x_at_end"] > LEVEL_TOLERANCE * vdd:
        problems.append(f"X is at {arc['x_at_end']:.3g} V, not low, at the end")
    for edge, start, stop in (("rise", A_RISE, SIDE_FALL), ("fall", A_FALL, END)):
        if not edge_time(start) < arc[f"{edge}_settle"] < edge_time(stop):
            problems.append(f"X does not settle after A's {edge} before the next event")
        if arc[f"{edge}_delay"] <= 0:
            problems.append(f"the {edge} delay {arc[f'{edge}_delay']:g} s is not positive")
    if problems:
        raise MeasureError(f"{where}: " + "; ".join(problems))


def read_wave(path):
    """Time and the switched input, X, and supply currents from a wrdata file."""
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] < 6 or table.shape[1] % 2:
        raise MeasureError(f"{path}: expected pairs of time and value columns, found {table.shape[1]} columns")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not numpy.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: column {column + 1} is not the same time axis")
    return time, table[:, 1], table[:, 3], [table[:, column] for column in range(5, table.shape[1], 2)]


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` that values cross level in the given direction, linearly interpolated."""
    above = values >= level if rising else values <= level
    for index in range(1, len(time)):
        if time[index] <= after or not above[index] or above[index - 1]:
            continue
        share = (level - values[index - 1]) / (values[index] - values[index - 1])
        return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def integral(time, values, start, stop):
    """Trapezoid integral from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2)


def arc_from_wave(path, vdd, leakage_pw):
    """Delays in ps and energies in fJ of both edges, worked out from the saved waveform alone."""
    time, switched, output, currents = read_wave(path)
    supply = sum(currents)
    figures = {}
    for edge, start, rising in (("rise", A_RISE, True), ("fall", A_FALL, False)):
        begin = edge_time(start)
        trigger = crossing(time, switched, vdd / 2, rising, begin)
        target = crossing(time, output, vdd / 2, rising, begin)
        settle = crossing(time, output, (1 - SETTLED) * vdd if rising else SETTLED * vdd, rising, begin)
        energy = -vdd * integral(time, supply, begin, settle) - leakage_pw * 1e-12 * (settle - begin)
        figures[f"{edge}_delay_ps"] = (target - trigger) * 1e12
        figures[f"{edge}_energy_fj"] = energy * 1e15
    return figures
