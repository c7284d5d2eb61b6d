# PDK kit files

import math
import os
import re
from pathlib import Path

GRID_STATEMENT = re.compile(r"^\s*MANUFACTURINGGRID\b(.*)$", re.IGNORECASE)
GRID_VALUE = re.compile(r"^\s*(\S+?)\s*;\s*$")


class KitError(Exception):
    pass


def pdk_root():
    value = os.environ.get("PDK_ROOT", "").strip()
    if not value:
        raise KitError(
            "PDK_ROOT is not set. Set it to the folder that holds the installed kits "
            "(the one that contains sky130A/libs.tech)."
        )
    root = Path(value)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT={value} is not a folder")
    return root


def installed_kits(root=None):
    root = pdk_root() if root is None else Path(root)
    return sorted(entry.name for entry in root.iterdir() if (entry / "libs.tech").is_dir())


def check_kit(name):
    root = pdk_root()
    plain = isinstance(name, str) and name and Path(name).name == name and name not in (".", "..")
    if not plain or not (root / name / "libs.tech").is_dir():
        installed = ", ".join(installed_kits(root)) or "none"
        raise KitError(
            f"kit '{name}' is not installed under $PDK_ROOT ({root}), which holds: {installed}"
        )
    return root / name


def tech_lef(template):
    return _kit_file(template, "tech_lef", "tech LEF")


def drc_deck(template):
    return _kit_file(template, "drc_deck", "DRC deck")


def _kit_file(template, key, what):
    pattern = getattr(template.kit, key)
    root = pdk_root()
    check_kit(template.kit.pdk)

    # Expand both spellings of the variable
    expanded = pattern.replace("${PDK_ROOT}", str(root)).replace("$PDK_ROOT", str(root))
    if "$" in expanded:
        raise KitError(f"kit.{key} {pattern} names a variable other than $PDK_ROOT")

    path = Path(expanded)
    if not path.is_file():
        raise KitError(f"{what} {path} (kit.{key} {pattern}) does not exist")
    return path


def manufacturing_grid(tech_lef_path):
    path = Path(tech_lef_path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"tech LEF {path} cannot be read ({error.strerror})") from None

    # Collect every MANUFACTURINGGRID statement outside comments
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        statement = GRID_STATEMENT.match(line.split("#", 1)[0])
        if not statement:
            continue
        value = GRID_VALUE.match(statement.group(1))
        try:
            grid = float(value.group(1)) if value else math.nan
        except ValueError:
            grid = math.nan
        if not math.isfinite(grid) or grid <= 0:
            raise KitError(f"{path}:{number}: cannot parse the MANUFACTURINGGRID statement: {line.strip()}")
        found.append((number, grid))

    if not found:
        raise KitError(f"{path} has no MANUFACTURINGGRID statement")
    if len(found) > 1:
        lines = ", ".join(str(number) for number, _ in found)
        raise KitError(f"{path} has more than one MANUFACTURINGGRID statement (lines {lines})")
    return found[0][1]
