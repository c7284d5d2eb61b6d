# Study settings

from dataclasses import dataclass, field

from otter_lint import gates, template
from otter_lint.kit import KitError, check_kit
from otter_lint.spice.corners import CONFIG, KIT, REPOSITORY, read_toml

TEMPLATE = REPOSITORY / "library" / "template.toml"
EXTRACTED = REPOSITORY / "build" / "extracted"
LEF = REPOSITORY / "build" / "lef"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# gmin of the earlier runs, kept only to report the shift
REFERENCE_GMIN = 1e-15

LENGTH_STEP = 0.01
DIGITS = 9

EXCLUDED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
EXCLUDED_REASON = "they need W >= 0.42 um (no model below), and the row draws 0.36 um of diffusion"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kit: str | None
    rise: dict
    fall: dict
    ours: bool = True
    hints: dict = field(default_factory=dict)


# Arcs toggle A. The side inputs are set before A rises and changed before A falls.
SWITCHED = "A"
NULL_HINTS = {"X": 0, "xb": 1}


def side_levels(gate, vector):
    return {pin: level for pin, level in zip(gate.inputs, vector) if pin != SWITCHED}


def gate_cell(gate):
    """A gate's arcs: it rises with the fewest other inputs high, the earliest in port order first, and
    falls with every other input low."""
    rise = min(gate.rise_sides(SWITCHED), key=lambda vector: (sum(vector), [-level for level in vector]))
    return Cell(gate.cell(), gate.counterpart, side_levels(gate, rise), side_levels(gate, gate.fall_side(SWITCHED)),
                hints=NULL_HINTS)


# The kit cells fall with the same side inputs as they rise
CELLS = {
    cell.name: cell for cell in [gate_cell(gate) for gate in gates.GATES.values()] + [
        Cell("sky130_fd_sc_hd__and2_1", None, {"B": 1}, {"B": 1}, ours=False),
        Cell("sky130_fd_sc_hd__maj3_1", None, {"B": 1, "C": 0}, {"B": 1, "C": 0}, ours=False),
    ]
}
DEFAULT_CELLS = [name for name, cell in CELLS.items() if cell.ours]


@dataclass(frozen=True)
class Geometry:
    width: float
    length: float
    max_length: float
    pitch: float
    height: float

    @property
    def lengths(self):
        count = round((self.max_length - self.length) / LENGTH_STEP)
        return [round(self.length + step * LENGTH_STEP, DIGITS) for step in range(count + 1)]

    @property
    def site_area(self):
        return round(self.pitch * self.height, DIGITS)


def schematics(config=CONFIG):
    document = read_toml(config, "sign-off configuration")
    return {entry["name"]: REPOSITORY / entry["schematic"] for entry in document.get("cell", []) if "schematic" in entry}


def geometry(path=TEMPLATE):
    """Device and site sizes from the row template, through its own loader and bounds."""
    try:
        table = template.load(path)
    except template.TemplateError as error:
        raise StudyError(f"{path}: {'; '.join(error.problems)}") from None
    device, site = table.device, table.site
    if device.max_length < device.length:
        raise StudyError(f"{path} [device] max_length {device.max_length} is below length {device.length}")
    return Geometry(device.width, device.length, device.max_length, site.width, site.height)


def kit_lef():
    try:
        kit = check_kit(KIT)
    except KitError as error:
        raise StudyError(str(error)) from None
    return kit / KIT_LEF
