# Characterisation run

import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from otter_lint import gates
from otter_lint.characterise import grid as grids, liberty, session
from otter_lint.characterise.errors import CharacteriseError
from otter_lint.qa.library import QAError, SUPPLY_USES, read_pin_uses
from otter_lint.spice import corners

REPOSITORY = Path(__file__).resolve().parents[2]
CONFIG = REPOSITORY / "signoff" / "otter_ncl.toml"
GENERATOR = "otter-lint characterise (otter_lint/characterise/)"


def library_cells(config=CONFIG):
    try:
        document = corners.read_toml(config, "signoff configuration")
    except corners.CornerError as error:
        raise CharacteriseError(str(error)) from None
    cells = document.get("library", {}).get("cells")
    if not cells:
        raise CharacteriseError(f"{config} lists no [library] cells")
    return cells


def lef_file(lef, cell):
    """The LEF of a cell: CELL.lef in a folder, or a file that holds every macro, as the kit's does."""
    lef = Path(lef)
    return lef / f"{cell}.lef" if lef.is_dir() else lef


def split(cells, lef):
    """Gates, by their Gate, and the cells with no signal pin, which the LEF shows."""
    found, plain = {}, []
    for cell in cells:
        try:
            found[cell] = gates.for_cell(cell)
            continue
        except gates.GateError:
            pass

        # Refuse a cell with signal pins that no gate definition describes
        try:
            uses = read_pin_uses(lef_file(lef, cell)).get(cell)
        except QAError as error:
            raise CharacteriseError(str(error)) from None
        if uses is None:
            raise CharacteriseError(f"{lef_file(lef, cell)} has no MACRO {cell}")
        signals = sorted(pin for pin, use in uses.items() if use not in SUPPLY_USES)
        if signals:
            raise CharacteriseError(f"{cell} has signal pins {', '.join(signals)} but no threshold in its "
                                    f"definition.json, and the characteriser knows no other kind of cell")
        plain.append(cell)
    return found, plain


def chosen_grid(text):
    if text is None:
        return grids.default()
    try:
        slews, loads = (int(part) for part in text.lower().split("x"))
    except ValueError:
        raise CharacteriseError(f"--grid {text!r} must be SLEWSxLOADS, such as 3x3") from None
    try:
        return grids.trimmed(slews, loads)
    except grids.GridError as error:
        raise CharacteriseError(f"--grid {text}: {error}") from None


def main(args):
    started = time.monotonic()
    try:
        grid = chosen_grid(args.grid)
        config = Path(args.config)
        library = config.stem
        cells = args.cells or library_cells(config)
        known = corners.signoff_corners(config)
        chosen = [corners.find(name, known + corners.table()) for name in dict.fromkeys(args.corner)] if args.corner else known
        options, gmin = corners.spice_options(config)
        models = corners.models()
        lef = Path(args.lef)
        found, plain = split(cells, lef)
        netlists = Path(args.netlists)
        out = Path(args.out)
        if args.jobs < 1:
            raise CharacteriseError(f"--jobs must be at least 1, not {args.jobs}")
    except (CharacteriseError, corners.CornerError) as error:
        print(f"characterise: FAILED: {error}", flush=True)
        return 1

    print(f"characterise {library}: {len(found)} gates and {len(plain)} cells with no signal pin at "
          f"{', '.join(corner.name for corner in chosen)}, grid {grid.size}, gmin {gmin:g}, {args.jobs} sessions at once",
          flush=True)

    # Remove the Liberty of an earlier run, so that a failed run leaves none
    for corner in chosen:
        (Path(args.lib) / f"{library}__{corner.name}.lib").unlink(missing_ok=True)

    # Write each corner's header
    headers = {}
    for corner in chosen:
        folder = out / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        headers[corner.name] = folder / "header.spice"
        headers[corner.name].write_text(corners.header(corner, options, models))

    # Run one session a cell and corner, or read the model that the last session left
    lock = threading.Lock()

    def one(cell, corner):
        try:
            if args.from_models:
                model = session.load(out / corner.name / cell / "model.json", cell, corner)
            else:
                model = session.characterise(cell, corner, grid, headers[corner.name], netlists / f"{cell}.spice",
                                             out / corner.name / cell)
        except (CharacteriseError, OSError) as error:
            with lock:
                print(f"characterise {cell} {corner.name}: FAILED: {error}", flush=True)
            return None
        with lock:
            if args.from_models:
                print(f"characterise {cell} {corner.name}: read {out / corner.name / cell / 'model.json'}, "
                      f"no simulation", flush=True)
            else:
                print(f"characterise {cell} {corner.name}: {model.runs} runs, wall {model.seconds:.1f} s, "
                      f"core {model.cpu_seconds:.1f} s", flush=True)
        return model

    jobs = [(cell, corner) for corner in chosen for cell in found]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        models_found = dict(zip(jobs, pool.map(lambda job: one(*job), jobs)))
    failed = [f"{cell} at {corner.name}" for (cell, corner), model in models_found.items() if model is None]
    if failed:
        print(f"characterise: FAILED: no Liberty written, because {len(failed)} sessions failed: {', '.join(failed)}", flush=True)
        return 1

    # Write one Liberty a corner
    try:
        areas = {cell: liberty.area_um2(lef_file(lef, cell), cell) for cell in cells}
        for corner in chosen:
            entries = [(found[cell], models_found[(cell, corner)], areas[cell]) for cell in found]
            path = Path(args.lib) / f"{library}__{corner.name}.lib"
            liberty.write(path, corner, grid, entries, [(cell, areas[cell]) for cell in plain], GENERATOR, library)
            print(f"characterise: wrote {path}", flush=True)
    except (CharacteriseError, OSError) as error:
        print(f"characterise: FAILED: {error}", flush=True)
        return 1

    if args.from_models:
        print(f"characterise: {len(jobs)} models read, wall {time.monotonic() - started:.1f} s", flush=True)
        return 0
    core = sum(model.cpu_seconds for model in models_found.values())
    print(f"characterise: {len(jobs)} sessions, wall {time.monotonic() - started:.1f} s, core {core:.1f} s", flush=True)
    return 0

