# Study settings

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from otter_lint import template
from otter_lint.kit import KitError, check_kit

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIG = REPOSITORY / "signoff" / "otter_ncl.toml"
TEMPLATE = REPOSITORY / "library" / "template.toml"
EXTRACTED = REPOSITORY / "build" / "extracted"
LEF = REPOSITORY / "build" / "lef"
KIT = "sky130A"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
MODELS = "libs.tech/combined/sky130.lib.spice"

# gmin of the earlier runs, kept only to report the shift
REFERENCE_GMIN = 1e-15

LENGTH_STEP = 0.01
DIGITS = 9

EXCLUDED = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
EXCLUDED_REASON = "they need W >= 0.42 um (no model below), and the row draws 0.36 um of diffusion"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float


CORNERS = (
    Corner("tt_025C_1v80", "tt", 25, 1.8),
    Corner("tt_100C_1v80", "tt", 100, 1.8),
    Corner("ss_100C_1v60", "ss", 100, 1.6),
)


@dataclass(frozen=True)
class Cell:
    name: str
    kit: str | None
    rise: dict
    fall: dict
    ours: bool = True
    hints: dict = field(default_factory=dict)


# Arcs toggle A. The side inputs are set before A rises and changed before A falls.
NULL_HINTS = {"X": 0, "xb": 1}
CELLS = {
    cell.name: cell for cell in (
        Cell("otter_ncl__th22_1", "sky130_fd_sc_hd__and2_1", {"B": 1}, {"B": 0}, hints=NULL_HINTS),
        Cell("otter_ncl__th23_1", "sky130_fd_sc_hd__maj3_1", {"B": 1, "C": 0}, {"B": 0, "C": 0}, hints=NULL_HINTS),
        Cell("otter_ncl__th34w2_1", None, {"B": 1, "C": 0, "D": 0}, {"B": 0, "C": 0, "D": 0}, hints=NULL_HINTS),
        Cell("sky130_fd_sc_hd__and2_1", None, {"B": 1}, {"B": 1}, ours=False),
        Cell("sky130_fd_sc_hd__maj3_1", None, {"B": 1, "C": 0}, {"B": 1, "C": 0}, ours=False),
    )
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


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise StudyError(f"{what} {path} does not exist") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{what} {path} cannot be read ({error})") from None


def spice_options(config=CONFIG):
    """The [spice] options line of the sign-off configuration and the gmin it sets."""
    document = read_toml(config, "sign-off configuration")
    options = document.get("spice", {}).get("options")
    if not isinstance(options, str):
        raise StudyError(f"{config} has no [spice] options, which must set gmin")
    found = re.findall(r"(?i)\bgmin\s*=\s*(\S+)", options)
    if len(found) != 1:
        raise StudyError(f"{config} [spice] options {options!r} must set gmin exactly once")
    try:
        gmin = float(found[0])
    except ValueError:
        gmin = math.nan
    if not math.isfinite(gmin) or gmin <= 0:
        raise StudyError(f"{config} [spice] options {options!r} has no usable gmin")
    return options, gmin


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


def models():
    try:
        kit = check_kit(KIT)
    except KitError as error:
        raise StudyError(str(error)) from None
    path = kit / MODELS
    if not path.is_file():
        raise StudyError(f"model library {path} does not exist")
    return path


def kit_lef():
    try:
        kit = check_kit(KIT)
    except KitError as error:
        raise StudyError(str(error)) from None
    return kit / KIT_LEF
