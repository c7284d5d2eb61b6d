# Netlists and their variants

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
DEVICE_MODELS = {
    "sky130_fd_pr__special_nfet_01v8": "nfet",
    "sky130_fd_pr__special_pfet_01v8_hvt": "pfet",
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
}
DIFFUSION = ("ad", "pd", "as", "ps")
DIGITS = 9
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict

    @property
    def kind(self):
        return DEVICE_MODELS[self.model]

    @property
    def width(self):
        return self.params["w"]

    @property
    def length(self):
        return self.params["l"]

    def line(self):
        values = " ".join(f"{key}={format_number(value)}" for key, value in self.params.items())
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {values}"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    others: list = field(default_factory=list)
    source: str = ""

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name} has no device {name}")

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found

    def text(self, title=None):
        lines = [f"* {title or self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += self.others
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def format_number(value):
    return f"{round(value, DIGITS):.12g}"


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return joined


def parse_device(tokens, where, extracted):
    if len(tokens) < 6:
        raise NetlistError(f"{where}: a device needs four nodes and a model")
    name, drain, gate, source, bulk, model = tokens[:6]
    if model not in DEVICE_MODELS:
        raise NetlistError(f"{where}: {model} is not a device model that the study knows")

    params = {}
    for token in tokens[6:]:
        key, equals, raw = token.partition("=")
        key = key.lower()
        if not equals or not key or not NUMBER.match(raw):
            raise NetlistError(f"{where}: cannot read the parameter {token!r}")
        if key in params:
            raise NetlistError(f"{where}: parameter {key} is given twice")
        params[key] = float(raw)

    required = ("w", "l") + (DIFFUSION if extracted else ())
    missing = [key for key in required if key not in params]
    if missing:
        raise NetlistError(f"{where}: device {name} has no {', '.join(missing)}")
    if params["w"] <= 0 or params["l"] <= 0:
        raise NetlistError(f"{where}: device {name} has a W or L that is not positive")
    return Device(name, drain, gate, source, bulk, model, params)


@dataclass
class Block:
    name: str
    ports: list
    lines: list


def load(path):
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist {path} cannot be read ({error})") from None


def blocks(path):
    """Every subckt of a netlist, with its body as (line number, line) pairs, comments left out."""
    found, inside = [], None
    for number, line in logical_lines(load(path)):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        # Open and close subckts
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {inside.name}, which is therefore not flat")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            inside = Block(tokens[1], tokens[2:], [])
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != inside.name.lower():
                raise NetlistError(f"{where}: .ends {tokens[1]} closes .subckt {inside.name}")
            found.append(inside)
            inside = None
        elif inside is not None:
            inside.lines.append((number, line))

    if inside is not None:
        raise NetlistError(f"{path}: .subckt {inside.name} has no .ends")
    return found


def block(path, name):
    found = [item for item in blocks(path) if item.name.lower() == name.lower()]
    if not found:
        raise NetlistError(f"{path} has no subckt {name}")
    if len(found) > 1:
        raise NetlistError(f"{path} defines subckt {name} {len(found)} times")
    return found[0]


def flat(path, name):
    """The ports and body lines of one flat subckt that takes no parameters, continuations joined."""
    found = block(path, name)
    if any("=" in port or port.lower() == "params:" for port in found.ports):
        raise NetlistError(f"{path}: subckt {name} takes parameters, which a bench does not pass")
    return found.ports, [line for _, line in found.lines]


def probe_copy(cell, ports, body, node="xb"):
    """A flat subckt again, renamed CELL_NODE, with an inner node added as its last port."""
    nets = {word.lower() for line in body if line.strip() and line.lstrip()[0] not in "*.+"
            for word in line.split()[1:]}
    if node in (port.lower() for port in ports):
        raise NetlistError(f"{cell} already has a port {node}")
    if node not in nets:
        raise NetlistError(f"{cell} has no net {node} in its netlist")
    lines = [f"* {cell} with {node} as a port", f".subckt {cell}_{node} {' '.join(ports)} {node}"]
    return "\n".join(lines + list(body) + [f".ends {cell}_{node}", ""])


def read(path, name, extracted=True):
    """The subckt `name` of a netlist. Extracted devices are subckt calls (X) with diffusion areas."""
    found = block(path, name)
    subckt = Subckt(found.name, found.ports, [], source=str(path))
    for number, line in found.lines:
        where = f"{path}:{number}"
        tokens = line.split()
        letter = tokens[0][0].lower()
        if letter == ("x" if extracted else "m"):
            subckt.devices.append(parse_device(tokens, where, extracted))
        elif letter in "cr" and len(tokens) == 4 and NUMBER.match(tokens[3]):
            subckt.others.append(line)
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")

    if not subckt.devices:
        raise NetlistError(f"{path}: subckt {name} has no devices")
    names = [device.name for device in subckt.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: subckt {name} repeats a device name")
    return subckt


def match_key(device):
    return device.model, device.gate, frozenset((device.drain, device.source))


def map_devices(extracted, schematic):
    """Schematic device name to extracted device name, matched by model, gate and channel nodes."""
    if extracted.ports != schematic.ports:
        raise NetlistError(
            f"{extracted.source}: ports {' '.join(extracted.ports)} differ from the schematic's "
            f"{' '.join(schematic.ports)}"
        )

    groups = {}
    for side, subckt in (("schematic", schematic), ("extracted", extracted)):
        for device in subckt.devices:
            groups.setdefault(match_key(device), {"schematic": [], "extracted": []})[side].append(device.name)

    problems = []
    mapping = {}
    for (model, gate, channel), sides in groups.items():
        if len(sides["schematic"]) == 1 and len(sides["extracted"]) == 1:
            mapping[sides["schematic"][0]] = sides["extracted"][0]
            continue
        nodes = "-".join(sorted(channel))
        problems.append(
            f"{model} gate {gate} between {nodes}: schematic {sides['schematic'] or 'none'}, "
            f"extracted {sides['extracted'] or 'none'}"
        )
    if problems:
        raise NetlistError(
            f"{extracted.source} does not map one to one onto {schematic.source}: " + "; ".join(sorted(problems))
        )
    return mapping


def shorten_diffusion(params, side, change):
    # Estimate the diffusion that a longer gate leaves: the gate edge moves by half the
    # change into each side, so each side loses W*dL/2 of area and dL of perimeter
    # (two edges along the channel). The real figures come only from a new extraction.
    area, perimeter = ("ad", "pd") if side == "drain" else ("as", "ps")
    params[area] = round(params[area] - params["w"] * change / 2, DIGITS)
    params[perimeter] = round(params[perimeter] - change, DIGITS)


def check_diffusion(device, variant):
    for key in DIFFUSION:
        if device.params[key] <= 0:
            raise NetlistError(f"{variant}: {device.name} is left with {key} = {device.params[key]}, not positive")


def lengthen(subckt, lengths, name):
    """A copy of the subckt under a new name, with the given devices at new lengths."""
    unknown = sorted(set(lengths) - {device.name for device in subckt.devices})
    if unknown:
        raise NetlistError(f"{subckt.name} has no device {', '.join(unknown)}")

    devices = []
    for device in subckt.devices:
        device = replace(device, params=dict(device.params))
        if device.name in lengths:
            change = lengths[device.name] - device.length
            for side in ("drain", "source"):
                shorten_diffusion(device.params, side, change)
            device.params["l"] = round(lengths[device.name], DIGITS)
            check_diffusion(device, name)
        devices.append(device)
    return Subckt(name, list(subckt.ports), devices, list(subckt.others), subckt.source)


def stack(subckt, device_name, rail_length, base_length, pitch, name):
    """A copy with one device replaced by two in series: the far side at base_length, the rail side at rail_length."""
    original = subckt.device(device_name)
    rail_sides = [side for side in ("drain", "source") if getattr(original, side) in RAILS]
    if len(rail_sides) != 1:
        raise NetlistError(f"{subckt.name}: {device_name} must have exactly one of drain and source on a rail")
    rail_side = rail_sides[0]
    far_side = "source" if rail_side == "drain" else "drain"

    middle = f"{device_name.lower()}_stack"
    if middle in subckt.nodes():
        raise NetlistError(f"{subckt.name} already has a node {middle}")

    # Size the node between the two gates
    # It is a contact-free diffusion at the gate pitch, so its length is the pitch less
    # half of each gate. Its perimeter counts both gate edges as the extractor does, and
    # the two devices share it equally.
    width = original.width
    gap = pitch - (base_length + rail_length) / 2
    if gap <= 0:
        raise NetlistError(f"{name}: gates of L {base_length} and {rail_length} do not fit the pitch {pitch}")
    shared_area = round(width * gap / 2, DIGITS)
    shared_perimeter = round((2 * gap + 2 * width) / 2, DIGITS)

    def half(side, length, terminal, other):
        params = dict(original.params)
        shorten_diffusion(params, side, length - original.length)
        params["l"] = round(length, DIGITS)
        area, perimeter = ("as", "ps") if side == "drain" else ("ad", "pd")
        params[area], params[perimeter] = shared_area, shared_perimeter
        nodes = {side: terminal, ("source" if side == "drain" else "drain"): other}
        return Device("", nodes["drain"], original.gate, nodes["source"], original.bulk, original.model, params)

    far = half(far_side, base_length, getattr(original, far_side), middle)
    far.name = original.name
    near = half(rail_side, rail_length, getattr(original, rail_side), middle)
    near.name = f"{original.name}_rail"
    for device in (far, near):
        check_diffusion(device, name)

    devices = []
    for device in subckt.devices:
        devices += [far, near] if device.name == device_name else [replace(device, params=dict(device.params))]
    return Subckt(name, list(subckt.ports), devices, list(subckt.others), subckt.source)


def write(subckt, path, title):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt.text(title))
    return path
