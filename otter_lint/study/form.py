# Cell forms under study

from dataclasses import dataclass
from pathlib import Path

from otter_lint.spice import netlist
from otter_lint.study.leakage import null_state
from otter_lint.study.settings import Cell


@dataclass
class Form:
    cell: Cell
    path: Path
    subckt: netlist.Subckt
    names: dict

    @property
    def name(self):
        return self.cell.name

    def label(self, device):
        """The schematic name of an extracted device, or its own name in a kit cell."""
        base, rail, _ = device.partition("_rail")
        if rail and base in self.names:
            return f"{self.names[base]}_rail"
        return self.names.get(device, device)


def load(cell, path, schematic=None):
    """A cell's extracted netlist, mapped onto its schematic when it has one."""
    subckt = netlist.read(path, cell.name)
    names = {}
    if schematic is not None:
        drawn = netlist.read(schematic, cell.name, extracted=False)
        names = {extracted: name for name, extracted in netlist.map_devices(subckt, drawn).items()}
    null_state(subckt, cell.hints)
    return Form(cell, Path(path), subckt, names)
