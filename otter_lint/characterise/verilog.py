# Verilog timing models

import argparse
import functools
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from otter_lint import libfile
from otter_lint.characterise import grid as grids
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.libfile import LibertyError, text

REPOSITORY = Path(__file__).resolve().parents[2]
CELLS = REPOSITORY / "library" / "cells"
GENERATOR = "otter_lint.characterise.verilog"
PICOSECOND = Decimal("0.001")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# Take every delay at a 50 ps input slew and a 3.4 fF load, a typical in-block fan-out,
# so that a simulation shows delays near those of the placed cells
TYPICAL_SLEW_NS = 0.05
TYPICAL_LOAD_PF = 0.0034


def nearest(values, target):
    return min(range(len(values)), key=lambda k: abs(values[k] - target))


SLEW_ENTRY = nearest(grids.default().slews_ns, TYPICAL_SLEW_NS)
LOAD_ENTRY = nearest(grids.default().loads_pf, TYPICAL_LOAD_PF)


@dataclass(frozen=True)
class Arc:
    source: str
    sink: str
    rise_ns: Decimal
    fall_ns: Decimal


@dataclass(frozen=True)
class Point:
    slew_entry: int
    load_entry: int
    slew_ns: Decimal
    load_pf: Decimal


@dataclass(frozen=True)
class Model:
    cell: str
    path: Path
    lines: list
    end: int
    ports: set


def translated(function):
    """The function with a LibertyError of the shared reader raised as the CharacteriseError that main reports."""
    @functools.wraps(function)
    def checked(*args, **kwargs):
        try:
            return function(*args, **kwargs)
        except LibertyError as error:
            raise CharacteriseError(str(error)) from None
    return checked


numbers = translated(libfile.numbers)
rows = translated(libfile.rows)


# Liberty

def read_liberty(path):
    library = translated(libfile.read)(path)

    # Check the units that the delays and the grid point are named in
    time_unit = library.get("time_unit")
    if time_unit is None or text(time_unit).lower() != "1ns":
        raise CharacteriseError(f"Liberty {path} has time_unit {time_unit}, not 1ns")
    load_unit = library.get("capacitive_load_unit")
    parts = [text(part).lower() for part in load_unit] if isinstance(load_unit, list) else []
    if len(parts) != 2 or parts[1] != "pf" or numbers(parts[0], f"Liberty {path} capacitive_load_unit") != [1]:
        raise CharacteriseError(f"Liberty {path} has capacitive_load_unit {load_unit}, not (1, pf)")
    return library


def template(library, name, where):
    found = [group for group in library.get_groups("lu_table_template") if group.args and text(group.args[0]) == name]
    if len(found) != 1:
        raise CharacteriseError(f"{where}: the library holds {len(found)} lu_table_template ({name}), not one")
    variables = (text(found[0].get("variable_1", "")), text(found[0].get("variable_2", "")))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise CharacteriseError(f"{where}: template {name} is indexed by {', '.join(variables)}, "
                                f"not {SLEW_VARIABLE}, {LOAD_VARIABLE}")
    return found[0]


def entry(library, timing, name, point, where):
    """The Decimal entry of table name at the point's entries, with its slew and load."""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise CharacteriseError(f"{where} holds {len(tables)} {name} tables, not one")
    table = tables[0]
    where = f"{where} {name}"
    if not table.args:
        raise CharacteriseError(f"{where} names no template")
    shape = template(library, text(table.args[0]), where)

    # Take the table's own index, else the template's
    indices = []
    for key in ("index_1", "index_2"):
        value = table.get(key, shape.get(key))
        if value is None:
            raise CharacteriseError(f"{where} has no {key}")
        indices.append(numbers(value, f"{where} {key}"))
    slews, loads = indices
    if "values" not in table:
        raise CharacteriseError(f"{where} has no values")
    values = rows(table["values"], len(loads), f"{where} values")
    if len(values) != len(slews):
        raise CharacteriseError(f"{where} values holds {len(values)} rows, not the {len(slews)} of index_1")

    # Check the entries against the table
    for key, number, index in (("slew", point[0], slews), ("load", point[1], loads)):
        if not 0 <= number < len(index):
            raise CharacteriseError(f"{where}: {key} entry {number} lies outside its index, "
                                    f"which holds entries 0 to {len(index) - 1}")
    return values[point[0]][point[1]], slews[point[0]], loads[point[1]]


def rounded(value, name, where):
    delay = value.quantize(PICOSECOND, rounding=ROUND_HALF_UP)
    if delay <= 0:
        raise CharacteriseError(f"{where} {name} {value} ns rounds to {delay} ns, not a delay")
    return delay


def cell_arcs(library, cell, entries, points, where):
    """Every timing arc of a cell, in Liberty order; points gathers the grid point of every table."""
    arcs = []
    for pin in cell.get_groups("pin"):
        sink = text(pin.args[0]) if pin.args else ""
        for timing in pin.get_groups("timing"):
            related = text(timing.get("related_pin", ""))
            arc = f"{where} pin {sink} timing ({related or 'no related_pin'})"
            if not related.split():
                raise CharacteriseError(f"{arc} has no related_pin")
            kind = text(timing.get("timing_type", "combinational"))
            if kind != "combinational":
                raise CharacteriseError(f"{arc} is {kind}; only combinational arcs become specify paths")
            if "when" in timing:
                raise CharacteriseError(f"{arc} holds a when condition; a plain specify path cannot take it")

            # Read the rise and fall delay at one entry
            delays = {}
            for name in ("cell_rise", "cell_fall"):
                value, slew, load = entry(library, timing, name, entries, arc)
                points.setdefault((slew, load), f"{arc} {name}")
                delays[name] = rounded(value, name, arc)
            for source in related.split():
                arcs.append(Arc(source, sink, delays["cell_rise"], delays["cell_fall"]))

    # Refuse a second delay for one path
    paths = [(arc.source, arc.sink) for arc in arcs]
    twice = sorted({path for path in paths if paths.count(path) > 1})
    if twice:
        raise CharacteriseError(f"{where} times {twice[0][0]} to {twice[0][1]} twice; a specify path holds one delay")
    return arcs


# Delay-free models

def model_path(cells_folder, cell):
    prefix, _, drive = cell.rpartition("_")
    family = prefix.partition("__")[2]
    if not drive.isdigit() or not family:
        raise CharacteriseError(f"cell {cell} is not named as otter_ncl__FAMILY_DRIVE, so it has no model")
    return Path(cells_folder) / family / f"{prefix}.v"


def read_model(cells_folder, cell):
    path = model_path(cells_folder, cell)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cell {cell} has no readable delay-free model {path} ({error})") from None

    # Check the time unit of the delays
    if not any("".join(line.split()) == "`timescale1ns/1ps" for line in lines):
        raise CharacteriseError(f"{path} sets no `timescale 1ns / 1ps, which the delays in ns need")

    # Find the cell's module
    starts = [k for k, line in enumerate(lines)
              if line.split("(")[0].replace(";", " ").split() == ["module", cell]]
    if len(starts) != 1:
        raise CharacteriseError(f"{path} holds {len(starts)} modules named {cell}, not one")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].split()[:1] == ["endmodule"]]
    if not ends:
        raise CharacteriseError(f"{path}: module {cell} has no endmodule")
    body = lines[starts[0]:ends[0]]
    if any(line.split()[:1] == ["specify"] for line in body):
        raise CharacteriseError(f"{path}: module {cell} already holds a specify block")

    # Gather the declared ports
    ports = set()
    for line in body:
        words = line.replace(";", " ").replace(",", " ").split()
        if words[:1] in (["input"], ["output"]):
            ports.update(words[1:])
    return Model(cell, path, lines, ends[0], ports)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(REPOSITORY) if path.is_relative_to(REPOSITORY) else path


def timing_model(model, arcs, liberty_path, point):
    liberty_path = Path(liberty_path)
    lines = [f"// {model.cell} timing model, generated by {GENERATOR} from {liberty_path.name}: "
             "edit the cell model or the characteriser, not this file"]
    if arcs:
        lines.append(f"// Delays in ns from {liberty_path}: cell_rise and cell_fall at input slew {point.slew_ns} ns "
                     f"(index_1 entry {point.slew_entry}) and load {point.load_pf} pF (index_2 entry {point.load_entry}), "
                     "each rounded half up to 1 ps")
    else:
        lines.append(f"// Liberty {liberty_path} gives {model.cell} no timing arc, so it has no specify block")
    lines.append(f"// Cell model {shown(model.path)}")
    lines.append("")

    # Add the specify block above endmodule
    block = []
    if arcs:
        block.append("    specify")
        block += [f"        ({arc.source} => {arc.sink}) = ({arc.rise_ns:f}, {arc.fall_ns:f});" for arc in arcs]
        block += ["    endspecify", ""]
    return "\n".join(lines + model.lines[:model.end] + block + model.lines[model.end:]) + "\n"


def write(liberty_path, out_folder, cells_folder=CELLS, slew_entry=SLEW_ENTRY, load_entry=LOAD_ENTRY):
    """Write out_folder/CELL.v for every cell of the Liberty; return the paths written and the grid point."""
    for name, number in (("slew entry", slew_entry), ("load entry", load_entry)):
        if isinstance(number, bool) or not isinstance(number, int):
            raise CharacteriseError(f"{name} {number!r} is not a whole number")
    library = read_liberty(liberty_path)
    cells = library.get_groups("cell")
    if not cells:
        raise CharacteriseError(f"Liberty {liberty_path} holds no cell")

    # Read every cell before writing any file
    points = {}
    found = []
    for cell in cells:
        name = text(cell.args[0]) if cell.args else ""
        if not name:
            raise CharacteriseError(f"Liberty {liberty_path} holds a cell with no name")
        if any(name == other.cell for other, _ in found):
            raise CharacteriseError(f"Liberty {liberty_path} holds cell {name} twice")
        where = f"{Path(liberty_path).name} cell {name}"
        arcs = cell_arcs(library, cell, (slew_entry, load_entry), points, where)
        model = read_model(cells_folder, name)
        missing = sorted({pin for arc in arcs for pin in (arc.source, arc.sink)} - model.ports)
        if missing:
            raise CharacteriseError(f"{model.path}: module {name} has no port {', '.join(missing)} of its Liberty arcs")
        found.append((model, arcs))

    # Check that every table names one grid point
    if len(points) > 1:
        (first, where_first), (second, where_second) = list(points.items())[:2]
        raise CharacteriseError(f"the entries name slew and load {first[0]} ns, {first[1]} pF in {where_first} "
                                f"but {second[0]} ns, {second[1]} pF in {where_second}")
    slew, load = next(iter(points), (None, None))
    point = Point(slew_entry, load_entry, slew, load)

    # Write one model a cell
    out_folder = Path(out_folder)
    try:
        out_folder.mkdir(parents=True, exist_ok=True)
        written = []
        for model, arcs in found:
            path = out_folder / f"{model.cell}.v"
            path.write_text(timing_model(model, arcs, liberty_path, point))
            written.append(path)
    except OSError as error:
        raise CharacteriseError(f"timing models cannot be written to {out_folder} ({error})") from None
    return written, point


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m otter_lint.characterise.verilog",
                                     description="write a Verilog timing model of every cell of a Liberty file")
    parser.add_argument("--lib", required=True, help="Liberty file, such as build/lib/otter_ncl__tt_025C_1v80.lib")
    parser.add_argument("--out", required=True, help="folder for CELL.v, such as build/verilog")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the delay-free models (default: %(default)s)")
    parser.add_argument("--slew-entry", type=int, default=SLEW_ENTRY,
                        help="index_1 entry of every delay, 0 first (default: %(default)s, nearest 50 ps)")
    parser.add_argument("--load-entry", type=int, default=LOAD_ENTRY,
                        help="index_2 entry of every delay, 0 first (default: %(default)s, nearest 3.4 fF)")
    args = parser.parse_args(argv)

    try:
        written, point = write(args.lib, args.out, args.cells, args.slew_entry, args.load_entry)
    except CharacteriseError as error:
        print(f"verilog: FAILED: {error}", flush=True)
        return 1
    for path in written:
        print(f"verilog: wrote {path}", flush=True)
    where = (f"slew {point.slew_ns} ns, load {point.load_pf} pF" if point.slew_ns is not None
             else "no timing arc in the Liberty")
    print(f"verilog: {len(written)} models from {args.lib} at entries {point.slew_entry}, {point.load_entry} ({where})",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
