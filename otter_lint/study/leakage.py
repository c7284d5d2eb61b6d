# NULL leakage benches

from dataclasses import dataclass, field
from pathlib import Path

from otter_lint.spice.corners import header
from otter_lint.spice.netlist import RAILS, NetlistError, Subckt, format_number

PARAMETERS = ("id", "ibd", "ibs", "igidl", "igisl", "isub", "igs", "igd", "igb")
GROUPS = {
    "channel": ("id",),
    "junction": ("ibd", "ibs"),
    "gidl": ("igidl", "igisl"),
    "other": ("isub", "igs", "igd", "igb"),
}
OUTPUT = "X"
STATE_TOLERANCE = 0.10
SWITCH_PASSES = 50


class LeakageError(RuntimeError):
    pass


@dataclass
class NullState:
    values: dict
    floating: set
    off: list


@dataclass
class Leakage:
    power_pw: float
    devices: dict = field(default_factory=dict)


def inputs(subckt):
    return [port for port in subckt.ports if port not in RAILS and port != OUTPUT]


class Groups:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def conducts(device, values):
    gate = values.get(device.gate)
    if gate is None:
        return None
    return gate == 1 if device.kind == "nfet" else gate == 0


def null_state(subckt, hints):
    """Switch-level NULL state: every input low, rails at their values, hints as the starting guess."""
    if OUTPUT not in subckt.ports:
        raise LeakageError(f"{subckt.name} has no output port {OUTPUT}")
    for device in subckt.devices:
        if device.bulk not in RAILS:
            raise NetlistError(f"{subckt.name}: {device.name} has its bulk on {device.bulk}, not a rail")
    fixed = dict(RAILS) | {port: 0 for port in inputs(subckt)}
    values = fixed | dict(hints)

    # Settle the switch network
    for _ in range(SWITCH_PASSES):
        groups = Groups()
        for device in subckt.devices:
            groups.find(device.drain)
            groups.find(device.source)
            if conducts(device, values):
                groups.join(device.drain, device.source)

        driven = {}
        for node, value in RAILS.items():
            root = groups.find(node)
            if driven.get(root, value) != value:
                raise LeakageError(f"{subckt.name}: VPWR and VGND are joined through on devices at NULL")
            driven[root] = value

        settled = dict(fixed)
        for node in subckt.nodes():
            if node in fixed:
                continue
            root = groups.find(node)
            if root in driven:
                settled[node] = driven[root]
            elif node in hints:
                settled[node] = hints[node]
        if settled == values:
            break
        values = settled
    else:
        raise LeakageError(f"{subckt.name}: the NULL state did not settle in {SWITCH_PASSES} passes")

    # Check the hints and gates
    held = {node for node in values if node in fixed or groups.find(node) in driven}
    for node, value in hints.items():
        if node not in held or values[node] != value:
            raise LeakageError(f"{subckt.name}: {node} is not held at {value} at NULL")
    unknown = sorted({device.gate for device in subckt.devices if device.gate not in values})
    if unknown:
        raise LeakageError(f"{subckt.name}: gates {', '.join(unknown)} have no NULL value")
    if values[OUTPUT] != 0:
        raise LeakageError(f"{subckt.name}: {OUTPUT} is not low at NULL")

    driven_values = {node: value for node, value in values.items() if node in held}
    floating = subckt.nodes() - driven_values.keys()
    off = [device.name for device in subckt.devices if not conducts(device, values)]
    return NullState(driven_values, floating, off)


def off_paths(subckt, state):
    """Devices grouped into leakage paths: off devices joined through floating nodes,
    and any other device with a diffusion biased against its bulk."""
    groups = Groups()
    members = []
    for device in subckt.devices:
        touches = [node for node in (device.drain, device.source) if node in state.floating]
        biased = any(
            state.values.get(node) is not None and state.values[node] != state.values.get(device.bulk)
            for node in (device.drain, device.source)
        )
        if device.name in state.off or touches or biased:
            members.append(device)
            groups.find(("device", device.name))
            for node in touches:
                groups.join(("device", device.name), ("node", node))

    paths = {}
    for device in members:
        paths.setdefault(groups.find(("device", device.name)), []).append(device)

    # Drop paths with every outer node at one level, which draw no supply current
    found = []
    for devices in paths.values():
        levels = {
            state.values[node] for device in devices
            for node in (device.drain, device.gate, device.source, device.bulk) if node in state.values
        }
        if levels == {0, 1}:
            found.append([device.name for device in devices])
    return found


def path_subckt(subckt, names, state, name):
    """One leakage path alone, every node it shares with the rest of the cell a port."""
    devices = [device for device in subckt.devices if device.name in names]
    ports = []
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            if node in state.values and node not in ports:
                ports.append(node)
    if not any(state.values[port] == 1 for port in ports) or not any(state.values[port] == 0 for port in ports):
        raise LeakageError(f"{subckt.name}: path {' '.join(names)} does not reach both supplies")
    return Subckt(name, ports, devices, [], subckt.source)


def probe(instance, device, parameter):
    return f"@m.{instance}.{device.name}.m{device.model}[{parameter}]".lower()


class Bench:
    """One deck: instances, each with its own sources, solved by one .op."""

    def __init__(self, corner, options, models, title):
        self.corner = corner
        self.options = options
        self.models = models
        self.title = title
        self.includes = []
        self.elements = []
        self.nodesets = []
        self.control = []
        self.expected = []
        self.instances = {}

    def include(self, path):
        path = str(Path(path).resolve())
        if path not in self.includes:
            self.includes.append(path)

    def net(self, label, node, subckt):
        return f"{label}_{node}".lower() if node in subckt.ports else f"x{label}.{node}".lower()

    def place(self, label, subckt, path, levels, hints=None):
        """An instance with a source on every port given a level (1 for VDD, 0 for ground)."""
        if label in self.instances:
            raise LeakageError(f"{self.title}: instance {label} is placed twice")
        self.include(path)
        vdd = self.corner.vdd
        nets = [self.net(label, port, subckt) for port in subckt.ports]
        self.elements.append(f"x{label} {' '.join(nets)} {subckt.name}")

        supplies = []
        for port, net in zip(subckt.ports, nets):
            if port not in levels:
                continue
            source = f"v{label}_{port}".lower()
            self.elements.append(f"{source} {net} 0 {format_number(levels[port] * vdd)}")
            if levels[port] == 1:
                supplies.append(source)
        for node, level in (hints or {}).items():
            self.nodesets.append(f".nodeset v({self.net(label, node, subckt)})={format_number(level * vdd)}")
        self.instances[label] = (subckt, supplies)
        return nets

    def place_cell(self, label, subckt, path, hints):
        """A cell at NULL: rails on, inputs low, the output loaded by nothing."""
        levels = dict(RAILS) | {port: 0 for port in inputs(subckt)}
        levels = {port: level for port, level in levels.items() if port in subckt.ports}
        return self.place(label, subckt, path, levels, hints)

    def power(self, label, name=None):
        """Lines that print the power drawn from the instance's VDD sources, in W."""
        _, supplies = self.instances[label]
        name = name or f"p_{label}"
        total = " + ".join(f"i({source})" for source in supplies)
        self.expected.append(name)
        return [f"let {name} = -{format_number(self.corner.vdd)} * ({total})", f"print {name}"]

    def devices(self, label):
        subckt, _ = self.instances[label]
        lines = []
        for device in subckt.devices:
            for parameter in PARAMETERS:
                name = f"{label}_{device.name}_{parameter}".lower()
                lines += [f"let {name} = {probe('x' + label, device, parameter)}", f"print {name}"]
                self.expected.append(name)
        return lines

    def voltages(self, label, nodes):
        subckt, _ = self.instances[label]
        lines = []
        for node in nodes:
            name = f"n_{label}_{node}".lower()
            lines += [f"let {name} = v({self.net(label, node, subckt)})", f"print {name}"]
            self.expected.append(name)
        return lines

    def text(self):
        lines = [header(self.corner, self.options, self.models).rstrip("\n"), f"* {self.title}"]
        lines += [f'.include "{path}"' for path in self.includes]
        lines += self.elements + self.nodesets
        lines += [".control", "set num_threads=1"] + self.control + [".endc", ".end"]
        return "\n".join(lines) + "\n"


def read_power(values, label, name=None):
    return values[name or f"p_{label}"] * 1e12


def read_devices(values, label, subckt):
    """Per device and group, the magnitude of each current in pA."""
    found = {}
    for device in subckt.devices:
        found[device.name] = {
            group: sum(abs(values[f"{label}_{device.name}_{parameter}".lower()]) for parameter in parameters) * 1e12
            for group, parameters in GROUPS.items()
        }
    return found


def check_state(values, label, state, subckt, vdd, where):
    """The .op must land on the switch-level NULL state."""
    for node in checked_nodes(state, subckt):
        voltage = values[f"n_{label}_{node}".lower()]
        expected = state.values[node] * vdd
        if abs(voltage - expected) > STATE_TOLERANCE * vdd:
            raise LeakageError(
                f"{where}: {node} settled at {voltage:.4g} V, not within {STATE_TOLERANCE:.0%} of {expected:g} V at NULL"
            )


def checked_nodes(state, subckt):
    sources = set(RAILS) | set(inputs(subckt))
    return sorted(node for node in state.values if node not in sources)


def null_bench(bench, label, subckt, path, state, hints):
    """Place a cell at NULL and print its power, its devices' currents and its held nodes."""
    bench.place_cell(label, subckt, path, hints)
    return bench.power(label) + bench.devices(label) + bench.voltages(label, checked_nodes(state, subckt))


def read_null(values, label, subckt, state, vdd, where):
    check_state(values, label, state, subckt, vdd, where)
    return Leakage(read_power(values, label), read_devices(values, label, subckt))
