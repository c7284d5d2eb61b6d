# Simulation corners

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from otter_lint.kit import KitError, check_kit

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIG = REPOSITORY / "signoff" / "otter_ncl.toml"
KIT = "sky130A"
MODELS = "libs.tech/combined/sky130.lib.spice"

GMIN = re.compile(r"(?i)\bgmin\s*=\s*(\S+)")
OPTION_GMIN = re.compile(r"^\s*\.options?\b.*?\bgmin\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"^\s*\.param\b.*?\bvdd\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
TOLERANCE = 1e-9


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


# The leakage study picks its lengths here as well. Keep it out of the signoff files, because signoff
# would then judge every check at it.
STUDY_ONLY = (
    Corner("tt_100C_1v80", "tt", 1.8, 100.0),
)


@dataclass(frozen=True)
class SignoffRun:
    corner: Corner
    header: Path
    netlist: Path
    folder: Path
    gmin: str


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"{what} {path} does not exist") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{what} {path} cannot be read ({error})") from None


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return math.nan
    return value if math.isfinite(value) else math.nan


def read_corner(entry, path):
    if not isinstance(entry, dict):
        raise CornerError(f"{path}: a [[corner]] entry is not a table")
    name, process = entry.get("name"), entry.get("process")
    if not isinstance(name, str) or not name or not isinstance(process, str) or not process:
        raise CornerError(f"{path}: [[corner]] {entry} needs a name and a process")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{path}: [[corner]] {name} has no usable {key}")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise CornerError(f"{path}: [[corner]] {name} has vdd {values['vdd']:g}, which is not a supply")
    return Corner(name, process, values["vdd"], values["temp"])


def merged_entries(path=CONFIG):
    """The [[corner]] entries of a signoff file and of the files that it includes, merged by name, in order,
    each with the file that first names it."""
    found, files, pending = [], [], [Path(path)]
    while pending:
        current = pending.pop(0)
        if current in files:
            raise CornerError(f"{current} is included twice")
        files.append(current)
        document = read_toml(current, "signoff file")

        # Follow the includes, which signoff reads from the project's root
        include = document.get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(item, str) for item in include):
            raise CornerError(f"{current}: include must name a file or a list of files")
        pending += [REPOSITORY / item for item in include]

        for entry in document.get("corner", []):
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise CornerError(f"{current}: [[corner]] {entry} has no name")
            found.append((entry, current))

    # Merge entries of one name, as signoff merges a corner that adds only its lib to a locked one
    merged, sources = {}, {}
    for entry, current in found:
        name = entry["name"]
        if name in merged:
            shared = sorted((set(merged[name]) & set(entry)) - {"name"})
            if shared:
                raise CornerError(f"{current}: corner {name} gives {', '.join(shared)} a second time")
            merged[name] = merged[name] | entry
        else:
            merged[name], sources[name] = dict(entry), current
    if not merged:
        raise CornerError(f"{path} and the files it includes name no [[corner]]")
    return {name: (entry, sources[name]) for name, entry in merged.items()}


def signoff_corners(path=CONFIG):
    """The corners of a signoff file and of the files that it includes, in order."""
    return tuple(read_corner(entry, source) for entry, source in merged_entries(path).values())


def corner_libraries(name, path=CONFIG):
    """The lib files of a signoff corner, relative to the project's root."""
    entries = merged_entries(path)
    if name not in entries:
        raise CornerError(f"unknown corner {name}; the corners are {', '.join(entries)}")
    entry, source = entries[name]
    read_corner(entry, source)
    libraries = entry.get("lib")
    if libraries is None:
        raise CornerError(f"{path} and the files it includes give corner {name} no lib")
    libraries = [libraries] if isinstance(libraries, str) else libraries
    if not isinstance(libraries, list) or not libraries or not all(isinstance(item, str) and item for item in libraries):
        raise CornerError(f"{path}: corner {name} must name its lib as a file or a list of files")
    return tuple(REPOSITORY / item for item in libraries)


def table(path=CONFIG):
    """Signoff's corners, then the study's own."""
    corners = signoff_corners(path)
    shared = sorted({corner.name for corner in corners} & {corner.name for corner in STUDY_ONLY})
    if shared:
        raise CornerError(f"{', '.join(shared)} is a signoff corner now, so take it out of STUDY_ONLY")
    return corners + STUDY_ONLY


def find(name, corners=None):
    corners = table() if corners is None else corners
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"unknown corner {name}; the corners are {', '.join(corner.name for corner in corners)}")


def models():
    """The kit's combined model library, whose sections are the processes."""
    try:
        kit = check_kit(KIT)
    except KitError as error:
        raise CornerError(str(error)) from None
    path = kit / MODELS
    if not path.is_file():
        raise CornerError(f"model library {path} does not exist")
    return path


def spice_options(config=CONFIG):
    """The [spice] options line of the sign-off configuration and the gmin it sets."""
    options = read_toml(config, "sign-off configuration").get("spice", {}).get("options")
    if not isinstance(options, str):
        raise CornerError(f"{config} has no [spice] options, which must set gmin")
    found = GMIN.findall(options)
    if len(found) != 1:
        raise CornerError(f"{config} [spice] options {options!r} must set gmin exactly once")
    gmin = number(found[0])
    if math.isnan(gmin) or gmin <= 0:
        raise CornerError(f"{config} [spice] options {options!r} has no usable gmin")
    return options, gmin


def header(corner, options, models_path):
    """Deck lines that set up a corner as signoff's own header does, through the section of the models."""
    lines = [
        f"* {corner.name}",
        f'.lib "{models_path}" {corner.process}',
        f".option seed=1 {options}",
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


# Benches that signoff starts

def setting(environ, name):
    value = environ.get(name, "").strip()
    if not value:
        raise CornerError(f"{name} is not set, so the bench was not started by signoff")
    return value


def agrees(first, second):
    return abs(first - second) <= TOLERANCE * max(1.0, abs(first), abs(second))


def check_figure(what, text, expected, name):
    value = number(text)
    if math.isnan(value):
        raise CornerError(f"{what} {text} is not a number")
    if not agrees(value, expected):
        raise CornerError(f"{what} is {value:g}, but corner {name} has {expected:g}")


def check_header(path, corner):
    """The header's first line names the corner, and its .temp and .param vdd are the corner's."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"header {path} cannot be read ({error})") from None

    # Check the corner's name, temperature and supply
    first = (text.splitlines() or [""])[0].strip()
    if first != f"* {corner.name}":
        raise CornerError(f"header {path} begins {first!r}, not '* {corner.name}' of SIGNOFF_CORNER")

    for what, pattern, expected in ((".temp", TEMPERATURE, corner.temperature), (".param vdd", SUPPLY, corner.vdd)):
        found = pattern.findall(text)
        if not found:
            raise CornerError(f"header {path} has no {what} line")
        check_figure(f"{what} of header {path}", found[-1], expected, corner.name)

    # Check that the header carries gmin
    gmin = OPTION_GMIN.findall(text)
    if not gmin:
        raise CornerError(f"header {path} sets no gmin in an .option line, so the [spice] options did not reach it")
    return gmin[-1]


def from_signoff(environ=os.environ):
    """The corner, header, netlist and folder of a bench run that signoff started, each checked against the table."""
    name = setting(environ, "SIGNOFF_CORNER")
    if name in [corner.name for corner in STUDY_ONLY]:
        raise CornerError(f"{name} is a corner of the leakage study alone, which signoff does not run")
    corner = find(name, signoff_corners())
    check_figure("SIGNOFF_VDD", setting(environ, "SIGNOFF_VDD"), corner.vdd, name)
    check_figure("SIGNOFF_TEMP", setting(environ, "SIGNOFF_TEMP"), corner.temperature, name)
    process = environ.get("SIGNOFF_PROCESS", "").strip()
    if process and process != corner.process:
        raise CornerError(f"SIGNOFF_PROCESS is {process}, but corner {name} has {corner.process}")

    header = Path(setting(environ, "SIGNOFF_HEADER"))
    netlist = Path(setting(environ, "SIGNOFF_NETLIST"))
    folder = Path(setting(environ, "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise CornerError(f"{path} not found")
    gmin = check_header(header, corner)
    folder.mkdir(parents=True, exist_ok=True)
    return SignoffRun(corner, header, netlist, folder, gmin)
