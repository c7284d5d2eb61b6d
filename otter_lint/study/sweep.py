# Length sweep

import time
from dataclasses import dataclass, field

from otter_lint.spice import netlist
from otter_lint.study import picker
from otter_lint.study.leakage import OUTPUT, Bench, LeakageError, inputs, null_bench, null_state, read_null
from otter_lint.study.picker import passes
from otter_lint.study.settings import EXCLUDED, StudyError

INNER = "xb"
SUPPLY = "VPWR"


@dataclass
class Record:
    variant: str
    lengths: dict
    stack: float | None
    corner: str
    power_pw: float
    devices: dict


@dataclass
class SweepResult:
    form: object
    positions: list
    descent: picker.Descent
    stack: picker.StackChoice
    chosen: netlist.Subckt
    records: list = field(default_factory=list)
    seconds: float = 0.0


def positions(form):
    """Devices off at NULL, in schematic order: nfets gated by an input or X, pfets gated by xb."""
    if not form.names:
        raise StudyError(f"{form.name} has no schematic to name its devices, so it cannot be swept")
    gates = set(inputs(form.subckt)) | {OUTPUT}
    found = []
    for device in sorted(form.subckt.devices, key=lambda device: list(form.names).index(device.name)):
        if device.model in EXCLUDED:
            continue
        if (device.kind == "nfet" and device.gate in gates) or (device.kind == "pfet" and device.gate == INNER):
            found.append(form.label(device.name))
    if not found:
        raise StudyError(f"{form.name} has no device off at NULL to size")
    return found


def output_pfet(form):
    """The pfet of the output inverter, between X and VPWR."""
    found = [
        device for device in form.subckt.devices
        if device.kind == "pfet" and device.gate == INNER and {device.drain, device.source} == {OUTPUT, SUPPLY}
    ]
    if len(found) != 1:
        raise StudyError(f"{form.name} has {len(found)} pfets from {OUTPUT} to {SUPPLY} gated by {INNER}, not one")
    return found[0].name


class Sweep:
    def __init__(self, form, geometry, corners, options, models, pool, folder):
        self.form = form
        self.geometry = geometry
        self.corners = corners
        self.options = options
        self.models = models
        self.pool = pool
        self.folder = folder
        self.positions = positions(form)
        self.extracted = {form.label(device.name): device.name for device in form.subckt.devices}
        self.output = output_pfet(form)
        self.cache = {}
        self.records = []
        self.variants = 0
        self.steps = 0

    def key(self, choice, stack):
        return tuple(choice[position] for position in self.positions), stack

    def build(self, choice, stack, name):
        lengths = {
            self.extracted[position]: length for position, length in choice.items()
            if not (stack is not None and self.extracted[position] == self.output)
        }
        variant = netlist.lengthen(self.form.subckt, lengths, name)
        if stack is not None:
            variant = netlist.stack(variant, self.output, stack, self.geometry.length, self.geometry.pitch, name)
        return variant

    def describe(self, choice):
        return " ".join(f"{position}={choice[position]:g}" for position in self.positions)

    def evaluate(self, trials):
        """Leakage by corner of each (choice, stack) trial, run only for trials not seen before."""
        new = []
        for choice, stack in trials:
            key = self.key(choice, stack)
            if key not in self.cache and key not in [self.key(*trial) for trial in new]:
                new.append((choice, stack))

        if new:
            self.steps += 1
            start = time.monotonic()
            self.run(new)
            varied = [
                position for position in self.positions
                if len({choice[position] for choice, _ in trials}) > 1
            ]
            what = ", ".join(varied) if varied else ("stacked output pfet" if any(s for _, s in trials) else "start")
            self.pool.say(
                f"sweep {self.form.name}: step {self.steps} ({what}), new variants {len(new)}, corners "
                f"{len(self.corners)}, {time.monotonic() - start:.1f} s"
            )
        return [
            {corner.name: self.cache[self.key(choice, stack)][corner.name].power_pw for corner in self.corners}
            for choice, stack in trials
        ]

    def run(self, trials):
        folder = self.folder / f"step{self.steps:03d}"
        variants = []
        for choice, stack in trials:
            self.variants += 1
            name = f"{self.form.name}__v{self.variants}"
            subckt = self.build(choice, stack, name)
            path = netlist.write(subckt, folder / f"{name}.spice", f"{name}, variant of {self.form.path}")
            variants.append((choice, stack, f"v{self.variants}", subckt, path, null_state(subckt, self.form.cell.hints)))

        # Run every corner at once
        sessions = {}
        for corner in self.corners:
            bench = Bench(corner, self.options, self.models, f"{self.form.name} sweep step {self.steps} at {corner.name}")
            bench.control.append("op")
            for _, _, label, subckt, path, state in variants:
                bench.control += null_bench(bench, label, subckt, path, state, self.form.cell.hints)
            sessions[corner] = self.pool.submit(bench.text(), folder, corner.name, bench.expected)

        for corner, future in sessions.items():
            session = future.result()
            for choice, stack, label, subckt, path, state in variants:
                where = f"{session.deck} ({label})"
                leakage = read_null(session.values, label, subckt, state, corner.vdd, where)
                if leakage.power_pw <= 0:
                    raise LeakageError(f"{where}: NULL power {leakage.power_pw:g} pW is not positive")
                self.cache.setdefault(self.key(choice, stack), {})[corner.name] = leakage
                devices = {self.form.label(name): figures for name, figures in leakage.devices.items()}
                self.records.append(
                    Record(label, dict(choice), stack, corner.name, leakage.power_pw, devices)
                )

    def study(self):
        start = time.monotonic()
        lengths = self.geometry.lengths
        begin = {position: self.form.subckt.device(self.extracted[position]).length for position in self.positions}
        corners = [corner.name for corner in self.corners]

        descent = picker.descend(
            self.positions, lengths, begin,
            lambda choices: self.evaluate([(choice, None) for choice in choices]), corners,
        )
        if not descent.converged:
            self.pool.say(f"sweep {self.form.name}: still changing after {descent.passes} passes, the last choice is kept")

        # Try the stacked output pfet
        base = self.evaluate([(descent.choice, None)])[0]
        figures = self.evaluate([(descent.choice, length) for length in lengths])
        stack = picker.choose_stack(base, dict(zip(lengths, figures)), corners)

        chosen = self.build(descent.choice, stack.length if stack.taken else None, f"{self.form.name}__chosen")
        self.pool.say(
            f"sweep {self.form.name}: {self.describe(descent.choice)}, "
            f"stack {'taken' if stack.taken else 'not taken'} (best rail-side L {stack.length:g}), "
            f"{passes(descent.passes)}, {time.monotonic() - start:.1f} s"
        )
        return SweepResult(self.form, self.positions, descent, stack, chosen, self.records, time.monotonic() - start)
