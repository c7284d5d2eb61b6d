# Row template loader

import math
import tomllib
from pathlib import Path

DEFAULT_PATH = "library/template.toml"

BOUNDED = "bounded"
TEXT = "text"
LAYER = "layer"

BOUND_NAMES = ("min", "max", "exact")
ENTRY_FIELDS = ("value", "rule") + BOUND_NAMES
STACK_FIELDS = ("cell", "items")
STACK_ITEM_FIELDS = ("name", "value", "rule")

# Each stack table and the site table whose height holds it
STACKS = {"stack": "site", "double_stack": "double"}

# Compare lengths after rounding to 1e-9 um, well below the 0.005 um grid.
DIGITS = 9

LAYER_NAMES = (
    "nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin",
    "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "hvtp",
    "li1", "li1_label", "li1_pin", "mcon",
    "met1", "met1_label", "met1_pin", "areaid_sc", "prboundary",
)

SCHEMA = {
    "kit": {"pdk": TEXT, "tech_lef": TEXT, "drc_deck": TEXT, "grid": BOUNDED},
    "layers": {name: LAYER for name in LAYER_NAMES},
    "site": {"name": TEXT, "width": BOUNDED, "height": BOUNDED},
    "double": {"name": TEXT, "height": BOUNDED, "max_sites": BOUNDED},
    "tracks": {
        "met1_pitch": BOUNDED,
        "met1_offset": BOUNDED,
        "li1_pitch": BOUNDED,
        "li1_offset": BOUNDED,
    },
    "rails": {
        "met1_width": BOUNDED,
        "track_clearance": BOUNDED,
        "mcon_pitch": BOUNDED,
    },
    "device": {
        "width": BOUNDED,
        "length": BOUNDED,
        "max_length": BOUNDED,
        "special_below": BOUNDED,
        "nfet": TEXT,
        "pfet": TEXT,
    },
    "rows": {
        "ndiff_bottom": BOUNDED,
        "ndiff_top": BOUNDED,
        "pdiff_bottom": BOUNDED,
        "pdiff_top": BOUNDED,
        "ncontact_y": BOUNDED,
        "pcontact_y": BOUNDED,
        "poly_low_y": BOUNDED,
        "poly_high_y": BOUNDED,
        "poly_level_gap": BOUNDED,
    },
    "wells": {
        "nwell_bottom": BOUNDED,
        "nwell_overhang": BOUNDED,
        "nsdm_top": BOUNDED,
        "psdm_bottom": BOUNDED,
        "implant_overhang": BOUNDED,
        "hvtp_bottom": BOUNDED,
        "npc_bottom": BOUNDED,
        "npc_top": BOUNDED,
    },
    "taps": {
        "policy": TEXT,
        "cell": TEXT,
        "reach": BOUNDED,
        "cell_width": BOUNDED,
        "tap_width": BOUNDED,
        "tap_nsdm_bottom": BOUNDED,
        "tap_height": BOUNDED,
        "ptap_y": BOUNDED,
        "ntap_y": BOUNDED,
    },
}


class TemplateError(Exception):
    def __init__(self, message, problems=()):
        super().__init__(message)
        self.problems = list(problems) or [message]


class Table:
    def __init__(self, name, values):
        self._name = name
        self._values = dict(values)

    def __getattr__(self, key):
        try:
            return self.__dict__["_values"][key]
        except KeyError:
            raise AttributeError(f"template has no {self.__dict__['_name']}.{key}") from None

    def __iter__(self):
        return iter(self._values)

    def __repr__(self):
        return f"Table({self._name!r}, {self._values!r})"


class Template:
    def __init__(self, path, tables, rules, bounds, stacks):
        self.path = path
        self.tables = {name: Table(name, values) for name, values in tables.items()}
        self.stacks = {name: (cell, list(items)) for name, (cell, items) in stacks.items()}
        self._rules = dict(rules)
        self._bounds = dict(bounds)

    @property
    def stack_cell(self):
        return self.stacks["stack"][0]

    @property
    def stack(self):
        return self.stacks["stack"][1]

    def __getattr__(self, name):
        tables = self.__dict__.get("tables", {})
        if name in tables:
            return tables[name]
        raise AttributeError(f"template has no table [{name}]")

    def rule(self, table, key):
        try:
            return self._rules[table, key]
        except KeyError:
            raise KeyError(f"{table}.{key} is not a bounded entry of the template") from None

    def bounds(self, table, key):
        try:
            return dict(self._bounds[table, key])
        except KeyError:
            raise KeyError(f"{table}.{key} is not a bounded entry of the template") from None


def _is_number(raw):
    return isinstance(raw, (int, float)) and not isinstance(raw, bool) and math.isfinite(raw)


def _format(number):
    return f"{number:.{DIGITS}g}"


def _difference(value, bound):
    return round(value - bound, DIGITS)


def _parse_text(name, raw):
    if not isinstance(raw, str) or not raw.strip():
        raise TemplateError(f"{name} must be a non-empty string, not {raw!r}")
    return raw


def _parse_layer(name, raw):
    good = (
        isinstance(raw, list)
        and len(raw) == 2
        and all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in raw)
    )
    if not good:
        raise TemplateError(f"{name} must be two integers [layer, datatype], not {raw!r}")
    return tuple(raw)


def _parse_bounded(name, raw):
    if not isinstance(raw, dict):
        raise TemplateError(f"{name} must be a table {{ value, rule, min/max/exact }}, not {raw!r}")

    # Reject unknown fields so that a misspelt bound is never dropped
    unknown = sorted(set(raw) - set(ENTRY_FIELDS))
    if unknown:
        raise TemplateError(f"{name} has unknown field(s) {', '.join(unknown)}")

    # Read value and rule
    if "value" not in raw:
        raise TemplateError(f"{name} has no value")
    value = raw["value"]
    if not _is_number(value):
        raise TemplateError(f"{name} value {value!r} is not a number")
    if "rule" not in raw:
        raise TemplateError(f"{name} has no rule")
    rule = raw["rule"]
    if not isinstance(rule, str) or not rule.strip():
        raise TemplateError(f"{name} has an empty rule")

    # Read bounds
    bounds = {}
    for bound in BOUND_NAMES:
        if bound in raw:
            if not _is_number(raw[bound]):
                raise TemplateError(f"{name} {bound} {raw[bound]!r} is not a number")
            bounds[bound] = float(raw[bound])
    if "min" in bounds and "max" in bounds and _difference(bounds["min"], bounds["max"]) > 0:
        raise TemplateError(
            f"{name} has its min {_format(bounds['min'])} above its max {_format(bounds['max'])}"
        )

    # Hold the value to its bounds
    value = float(value)
    where = f"{name} = {_format(value)}"
    if "min" in bounds and _difference(value, bounds["min"]) < 0:
        raise TemplateError(f"{where} is below its min {_format(bounds['min'])} ({rule})")
    if "max" in bounds and _difference(value, bounds["max"]) > 0:
        raise TemplateError(f"{where} is above its max {_format(bounds['max'])} ({rule})")
    if "exact" in bounds and _difference(value, bounds["exact"]) != 0:
        raise TemplateError(f"{where} differs from its exact {_format(bounds['exact'])} ({rule})")

    return value, rule, bounds


PARSERS = {TEXT: _parse_text, LAYER: _parse_layer}


def _off_grid(value, grid):
    steps = round(value / grid)
    return _difference(value, steps * grid) != 0


def _parse_stack(table, raw):
    if not isinstance(raw, dict):
        raise TemplateError(f"[{table}] must be a table")

    unknown = sorted(set(raw) - set(STACK_FIELDS))
    if unknown:
        raise TemplateError(f"{table}.{unknown[0]} is not a known key ({', '.join(unknown)})")
    for field in STACK_FIELDS:
        if field not in raw:
            raise TemplateError(f"{table}.{field} is missing")

    cell = _parse_text(f"{table}.cell", raw["cell"])
    items = raw["items"]
    if not isinstance(items, list) or not items:
        raise TemplateError(f"{table}.items must be a non-empty list of {{ name, value, rule }}")

    # Read each item of the stack
    stack = []
    for index, item in enumerate(items, 1):
        where = f"{table}.items[{index}]"
        if not isinstance(item, dict):
            raise TemplateError(f"{where} must be a table {{ name, value, rule }}, not {item!r}")
        unknown = sorted(set(item) - set(STACK_ITEM_FIELDS))
        if unknown:
            raise TemplateError(f"{where} has unknown field(s) {', '.join(unknown)}")
        for field in STACK_ITEM_FIELDS:
            if field not in item:
                raise TemplateError(f"{where} has no {field}")
        name = _parse_text(f"{where}.name", item["name"])
        rule = _parse_text(f"{where}.rule", item["rule"])
        value = item["value"]
        if not _is_number(value) or value <= 0:
            raise TemplateError(f"{where} ({name}) value {value!r} is not a positive number")
        stack.append((name, float(value), rule))

    return cell, stack


def vertical_budget(template, table="stack"):
    """Total and slack of one stack against the height of its site."""
    _, items = template.stacks[table]
    height = getattr(template, STACKS[table]).height
    total = round(sum(value for _, value, _ in items), DIGITS)
    return total, round(height - total, DIGITS)


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TemplateError(f"template file {path} does not exist") from None
    except OSError as error:
        raise TemplateError(f"template file {path} cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"template file {path} is not valid TOML ({error})") from None


def load(path=DEFAULT_PATH):
    path = Path(path)
    document = _read(path)
    problems = []

    # Check the table names
    for name in document:
        if name not in SCHEMA and name not in STACKS:
            problems.append(f"[{name}] is not a known table")

    # Parse every table against the schema
    tables, rules, bounds = {}, {}, {}
    for table, keys in SCHEMA.items():
        if table not in document:
            problems.append(f"table [{table}] is missing")
            continue
        raw = document[table]
        if not isinstance(raw, dict):
            problems.append(f"[{table}] must be a table, not {raw!r}")
            continue

        for key in raw:
            if key not in keys:
                problems.append(f"{table}.{key} is not a known key")

        values = {}
        for key, kind in keys.items():
            name = f"{table}.{key}"
            if key not in raw:
                problems.append(f"{name} is missing")
                continue
            try:
                if kind == BOUNDED:
                    values[key], rules[table, key], bounds[table, key] = _parse_bounded(name, raw[key])
                else:
                    values[key] = PARSERS[kind](name, raw[key])
            except TemplateError as error:
                problems.append(str(error))
        tables[table] = values

    # Check the grid itself before holding values to it
    grid = tables.get("kit", {}).get("grid")
    if grid is not None and grid <= 0:
        problems.append(f"kit.grid = {_format(grid)} must be positive")
        grid = None

    # Hold every bounded value to the manufacturing grid
    if grid is not None:
        for (table, key) in rules:
            if (table, key) == ("kit", "grid"):
                continue
            value = tables[table][key]
            if _off_grid(value, grid):
                problems.append(
                    f"{table}.{key} = {_format(value)} is off the {_format(grid)} um manufacturing grid"
                )

    # Hold the two-row site to two rows of whole sites
    site, double = tables.get("site", {}), tables.get("double", {})
    if "height" in site and "height" in double and _difference(double["height"], 2 * site["height"]) != 0:
        problems.append(
            f"double.height = {_format(double['height'])} is not twice site.height = {_format(site['height'])}"
        )
    if "max_sites" in double and (double["max_sites"] < 1 or double["max_sites"] != round(double["max_sites"])):
        problems.append(f"double.max_sites = {_format(double['max_sites'])} is not a whole number of sites")

    # Parse the stacks
    stacks = {}
    for table in STACKS:
        if table not in document:
            problems.append(f"table [{table}] is missing")
            continue
        try:
            stacks[table] = _parse_stack(table, document[table])
        except TemplateError as error:
            problems.append(str(error))

    if problems:
        raise TemplateError(f"{path}: " + "; ".join(problems), problems)

    template = Template(path, tables, rules, bounds, stacks)

    # Fit each stack in its site
    for table, site_table in STACKS.items():
        total, slack = vertical_budget(template, table)
        if slack < 0:
            cell = template.stacks[table][0]
            height = getattr(template, site_table).height
            message = (
                f"{table} of {cell} totals {_format(total)} um, "
                f"above the {site_table} height {_format(height)} um by {_format(-slack)} um"
            )
            raise TemplateError(f"{path}: {message}", [message])

    return template
