# Leakage study run

import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from otter_lint.spice import corners, netlist
from otter_lint.spice.corners import CornerError
from otter_lint.spice.runner import NgspiceError, Pool
from otter_lint.study import form, measure, report, settings
from otter_lint.study.leakage import LeakageError
from otter_lint.study.picker import PickError
from otter_lint.study.settings import CELLS, DEFAULT_CELLS, EXCLUDED, EXCLUDED_REASON, REFERENCE_GMIN, StudyError
from otter_lint.study.sweep import Sweep

FAILURES = (StudyError, CornerError, NgspiceError, LeakageError, PickError, measure.MeasureError, netlist.NetlistError,
            OSError)
EXTRACT = "signoff extract signoff/otter_ncl.toml"


@dataclass
class Run:
    command: str
    config: Path
    models: Path
    options: str
    gmin: float
    geometry: settings.Geometry
    jobs: int
    pool: Pool
    corners: tuple
    cells: dict = field(default_factory=lambda: CELLS)
    excluded: tuple = EXCLUDED
    excluded_reason: str = EXCLUDED_REASON
    reference_gmin: float = REFERENCE_GMIN
    hand_tolerance: float = measure.HAND_TOLERANCE
    ramp_ps: float = measure.RAMP_PS
    load_ff: float = measure.LOAD_FF
    sweeps: list = field(default_factory=list)
    measurements: list = field(default_factory=list)
    cell_of: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)
    areas: dict = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def width(self):
        return self.geometry.width


def pairs(entries, option):
    found = {}
    for entry in entries or []:
        cell, equals, path = entry.partition("=")
        if not equals or not cell or not path:
            raise StudyError(f"{option} {entry!r} must be CELL=PATH")
        if cell not in CELLS:
            raise StudyError(f"{option} names {cell}, which is not one of {', '.join(CELLS)}")
        found[cell] = Path(path)
    return found


def chosen_cells(names):
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise StudyError(f"unknown cell {', '.join(unknown)}; the study knows {', '.join(CELLS)}")
    cells = list(dict.fromkeys(names or DEFAULT_CELLS))
    for name in list(cells):
        kit = CELLS[name].kit
        if kit and kit not in cells:
            cells.append(kit)
    return cells


def netlist_path(cell, overrides):
    if cell in overrides:
        if not overrides[cell].is_file():
            raise StudyError(f"netlist {overrides[cell]}, given by --netlist for {cell}, does not exist")
        return overrides[cell]
    path = settings.EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"netlist {path} does not exist; run `{EXTRACT} {cell}` or give --netlist {cell}=PATH")
    return path


def lef_path(cell, overrides):
    if cell in overrides:
        return overrides[cell]
    return settings.LEF / f"{cell}.lef" if CELLS[cell].ours else settings.kit_lef()


def study(args, command):
    start = time.monotonic()

    # Read the settings
    options, gmin = corners.spice_options()
    table = corners.table()
    geometry = settings.geometry()
    models = corners.models()
    schematics = settings.schematics() | pairs(args.schematic, "--schematic")
    netlists = pairs(args.netlist, "--netlist")
    lefs = pairs(args.lef, "--lef")
    cells = chosen_cells(args.cells)
    out = Path(args.out)
    decks = out / "decks"
    out.mkdir(parents=True, exist_ok=True)

    print(f"study-leakage: cells {' '.join(cells)}", flush=True)
    print(f"study-leakage: corners {' '.join(corner.name for corner in table)}", flush=True)
    print(f"study-leakage: {settings.CONFIG.name} [spice] options {options!r}, gmin {gmin:g}", flush=True)
    print(f"study-leakage: L from {geometry.length:g} to {geometry.max_length:g} um in steps of "
          f"{settings.LENGTH_STEP:g} at W {geometry.width:g} um", flush=True)
    print(f"study-leakage: {' and '.join(EXCLUDED)} are excluded from the sweep, because {EXCLUDED_REASON}", flush=True)

    # Load and map every netlist
    forms = {}
    for name in cells:
        cell = CELLS[name]
        schematic = schematics.get(name) if cell.ours else None
        if cell.ours and schematic is None:
            raise StudyError(f"{name} has no schematic in {settings.CONFIG}; give --schematic {name}=PATH")
        forms[name] = form.load(cell, netlist_path(name, netlists), schematic)
        print(f"study-leakage: {name} from {forms[name].path}, {len(forms[name].subckt.devices)} devices", flush=True)

    pool = Pool(args.jobs)
    threads = ThreadPoolExecutor(max_workers=max(1, len(forms)))
    run = Run(command, settings.CONFIG, models, options, gmin, geometry, args.jobs, pool, table)
    try:
        # Start the measurements of the netlists as given
        jobs = []
        for name, item in forms.items():
            run.cell_of[name] = name
            run.netlists[name] = item.path
            for corner in table:
                job = measure.Job(name, item.cell, item.subckt, item.path, corner, options, models, REFERENCE_GMIN,
                                  decks / "measure" / name, item.label)
                jobs.append(job.submit(pool))

        # Sweep our cells, one thread each
        futures = [
            threads.submit(Sweep(item, geometry, table, options, models, pool, decks / "sweep" / item.name).study)
            for item in forms.values() if item.cell.ours
        ]
        run.sweeps = [future.result() for future in futures]

        # Measure the chosen forms
        for result in run.sweeps:
            item = result.form
            label = f"{item.name}__chosen"
            path = netlist.write(result.chosen, decks / "measure" / label / f"{label}.spice",
                                 f"{label}, the swept choice for {item.path}")
            run.cell_of[label] = item.name
            run.netlists[label] = path
            for corner in table:
                job = measure.Job(label, item.cell, result.chosen, path, corner, options, models, REFERENCE_GMIN,
                                  decks / "measure" / label, item.label)
                jobs.append(job.submit(pool))

        for job in jobs:
            result = job.result()
            pool.say(f"measure {result.label} {result.corner}: NULL {result.leakage.power_pw:.4g} pW, "
                     f"rise {result.rise_delay_ps:.1f} ps, fall {result.fall_delay_ps:.1f} ps, {result.seconds:.1f} s")
            run.measurements.append(result)
    finally:
        # On a failure this cancels the queued sessions, so the other sweeps stop too
        pool.close()
        threads.shutdown(wait=True)

    # Read the areas
    for name in forms:
        run.areas[name] = report.lef_area(lef_path(name, lefs), name)
    for result in run.sweeps:
        added = geometry.site_area if result.stack.taken else 0.0
        run.areas[f"{result.form.name}__chosen"] = run.areas[result.form.name] + added

    # Write the files
    run.seconds = time.monotonic() - start
    report.write_sweep(out / "sweep.csv", command, run.sweeps)
    report.write_chosen(out / "chosen.toml", command, run.sweeps, geometry)
    report.write_measure(out / "measure.csv", command, run.measurements, run.areas)
    report.write_report(out / "report.md", run)
    print(f"study-leakage: wrote {out}/sweep.csv, chosen.toml, measure.csv and report.md", flush=True)
    return run


def main(args, argv=None):
    command = "otter-lint study-leakage " + shlex.join(sys.argv[2:] if argv is None else argv)
    try:
        run = study(args, command)
    except FAILURES as error:
        print(f"study-leakage: FAILED: {error}", flush=True)
        return 1

    # Fail on any hand check out of bounds
    failed = [item for item in run.measurements if not item.hand_ok]
    for item in failed:
        print(f"study-leakage: FAILED: hand check of {item.label} at {item.corner}: paths {item.paths_pw:.6g} pW "
              f"against NULL {item.leakage.power_pw:.6g} pW ({item.hand_error * 100:+.2f} %)", flush=True)
    print(f"study-leakage: {'FAIL' if failed else 'PASS'} in {run.seconds:.0f} s, {run.pool.sessions} ngspice sessions "
          f"({run.pool.seconds:.0f} s of session time, {run.pool.cpu_seconds:.0f} s of CPU)", flush=True)
    return 1 if failed else 0
