# Schematic reader

import dataclasses
import re
from pathlib import Path


class SchematicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"


@dataclasses.dataclass
class Schematic:
    cell: str
    ports: list
    devices: dict

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found |= {device.drain, device.gate, device.source, device.body}
        return found


def _size(word, cell, device):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u?)", word.lower())
    if not match:
        raise SchematicError(f"{cell}: device {device} has a size that can't be read: {word}")
    value = float(match[1])
    return value if match[2] or value > 1e-3 else value * 1e6


def read(path, cell):
    """The .subckt CELL of a SPICE file: its ports and its MOS devices."""
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"{cell}: no schematic at {path}")
    lines, joined = path.read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, devices, inside = None, {}, False
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if head.startswith(".ends") and inside:
            inside = False
            continue
        if not inside:
            continue
        if head[0] not in "mx" or len(words) < 6:
            raise SchematicError(f"{cell}: line not understood in {path.name}: {line.strip()}")

        # Read one transistor: name d g s b model w= l=
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise SchematicError(f"{cell}: device {words[0]} has no w or l")
        device = Device(words[0], words[1], words[2], words[3], words[4], words[5],
                        _size(values["w"], cell, words[0]), _size(values["l"], cell, words[0]))
        if "nfet" not in device.model and "pfet" not in device.model:
            raise SchematicError(f"{cell}: device {device.name} is not a transistor: {device.model}")
        devices[device.name] = device
    if ports is None:
        raise SchematicError(f"{cell}: {path.name} has no .subckt {cell}")
    return Schematic(cell, ports, devices)
