# Study of a kit library

import datetime
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as kdb

from . import CHECKS, openroad, pin_access
from .library import OWN, QAError, open_library

SIGNOFF_CHECKS = ("drc", "lef", "abutment")
SHOWN = 5


class StudyError(Exception):
    """The study could not run."""


def _module(check):
    return __import__(f"otter_lint.qa.{check}", fromlist=["check"])


def own_checks(library):
    """Every otter-lint check on every item of the library: {check: [Result]}, a line for each cell as it goes."""
    modules = {check: _module(check) for check in CHECKS}
    items = {check: module.items(library) for check, module in modules.items()}
    results = {check: [modules[check].check(library, item) for item in items[check] if item.startswith("site ")]
               for check in CHECKS}
    checked = {check: set(items[check]) for check in CHECKS}
    for cell in library.cells:
        counts = []
        for check, module in modules.items():
            if cell in checked[check]:
                result = module.check(library, cell)
                results[check].append(result)
                counts.append(f"{check} {len(result.findings)}")
        print(f"study {cell}: {', '.join(counts)} findings", flush=True)
    return results


def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"signoff configuration {path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"signoff configuration {path} cannot be read ({error})") from None
    library = config.get("library", {})
    cells, layout, lefs = library.get("cells"), library.get("layout"), library.get("lef")
    if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)):
        raise StudyError(f"{path}: [library] cells must list the kit cells to sign off")
    if not (isinstance(layout, str) and "{cell}" in layout and isinstance(lefs, list) and lefs):
        raise StudyError(f"{path}: [library] needs layout with {{cell}} and a list lef")
    return config.get("name", path.stem), cells, layout, lefs


def copy_views(library, cells, layout_pattern, lefs, kit_files):
    """Write the run-time copy that the configuration names: one GDS a cell, and the kit's LEF files by name."""
    for cell in cells:
        if cell not in library.macros:
            raise StudyError(f"{cell} is not a MACRO of {library.name}")
        source = library.layout(cell)
        target = Path(layout_pattern.format(cell=cell))
        target.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.select_cell(source.cell(cell).cell_index())
        source.write(str(target), options)
    for lef in lefs:
        name = Path(lef).name
        if name not in kit_files:
            raise StudyError(f"LEF {lef} of the signoff configuration is none of the kit's {', '.join(sorted(kit_files))}")
        Path(lef).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(kit_files[name], lef)


def run_signoff(config_path, name, cells):
    """signoff's drc, lef and abutment on the copy; the failing items of its report.json, by check."""
    report = Path("build", "signoff", name, "report.json")
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(config_path), "--only", ",".join(SIGNOFF_CHECKS)]
    print(f"study: {' '.join(command)}", flush=True)
    try:
        status = subprocess.call(command)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    if status not in (0, 1):
        raise StudyError(f"signoff exited {status}, so it could not read {config_path}")
    return read_report(report, cells)


def read_report(path, cells):
    """{check: {"items": n, "failed": [(item, text)]}} from signoff's report.json; what signoff could not judge raises."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
    except FileNotFoundError:
        raise StudyError(f"signoff wrote no {path}") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path} cannot be read ({error})") from None

    found = {}
    for check in SIGNOFF_CHECKS:
        section = checks.get(check) if isinstance(checks, dict) else None
        items = section.get("items") if isinstance(section, dict) else None
        if not isinstance(items, list) or not items:
            raise StudyError(f"{path} has no items of the check {check}")
        failed = []
        for item in items:
            status, name, text = item.get("status"), item.get("name", "?"), item.get("text", "")
            if status == "fail":
                failed.append((name, text))
            elif status != "pass":
                raise StudyError(f"signoff could not judge {check} item {name} ({status}): {text}")
        if section.get("status") not in ("pass", "fail"):
            raise StudyError(f"signoff's {check} check ended {section.get('status')}")

        # Require an item of every cell from the checks that judge cells one by one
        if check != "abutment":
            unread = [cell for cell in cells if not any(item.get("name", "").split("/")[0] == cell for item in items)]
            if unread:
                raise StudyError(f"signoff's {check} check holds no item of {', '.join(unread)}")
        found[check] = {"items": len(items), "failed": failed}
    return found


def commit():
    """The commit of the working tree, and whether it has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"{head} with uncommitted changes" if dirty else head


def write_report(path, library, own, own_seconds, signoff, signoff_seconds, cells, config_path, compared):
    sites = [result for result in own["grid"] if result.item.startswith("site ")]
    lines = [
        "<!-- Generated by otter-lint study (make study-hd). Run it again to renew this file. -->",
        f"# Findings on {library.name}",
        "",
        f"This report is the study of otter-lint's own checks and signoff's drawn checks on the kit library "
        f"{library.name}. Findings here are reported and never gate CI.",
        "",
        f"It was made by `otter-lint study` at commit {commit()} on "
        f"{datetime.date.today().isoformat()}, on a machine with {os.cpu_count()} cores. The otter-lint checks read "
        f"the kit's LEF and GDS of {len(library.cells)} cells and the {len(sites)} sites of its technology LEF in "
        f"{own_seconds:.1f} s. signoff's {', '.join(SIGNOFF_CHECKS)} checks ran on the {len(cells)} cells of "
        f"`{config_path}` in {signoff_seconds:.1f} s.",
        "",
        "## Counts",
        "",
        "| check | by | items | with findings | findings |",
        "|---|---|---|---|---|",
    ]
    for check in CHECKS:
        results = own[check]
        lines.append(f"| {check} | otter-lint | {len(results)} | {sum(1 for result in results if result.findings)} | "
                     f"{sum(len(result.findings) for result in results)} |")
    for check in SIGNOFF_CHECKS:
        lines.append(f"| {check} | signoff | {signoff[check]['items']} | {len(signoff[check]['failed'])} | "
                     f"{len(signoff[check]['failed'])} |")
    lines += _grid_counts(own["grid"])
    lines += _access_counts(own["pin_access"])
    lines += _openroad_section(*compared, cells, config_path)
    lines += ["", "## First findings", ""]
    shown = []
    for check in CHECKS:
        findings = [f"`{result.item}`: {finding}" for result in own[check] for finding in result.findings]
        shown += [(check, findings)]
    for check in SIGNOFF_CHECKS:
        shown += [(check, [f"`{name}`: {text}" for name, text in signoff[check]["failed"]])]
    for check, findings in shown:
        if not findings:
            lines.append(f"- {check}: none.")
            continue
        lines.append(f"- {check}, the first {min(SHOWN, len(findings))} of {len(findings)}:")
        lines += [f"  - {finding}" for finding in findings[:SHOWN]]
    lines += ["", "## Cells signed off", "", ", ".join(f"`{cell}`" for cell in cells) + ".", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def access_counts(results):
    """Signal pins of the pin access results: on the pin layer, by the best kind of point reached, and with none."""
    pins = [(result.figures["on_track"][pin], result.figures["half_track"][pin], result.figures["off_track"][pin])
            for result in results for pin in result.figures["points"]]
    return {
        "checked": len(pins),
        "on_track": sum(1 for on, _, _ in pins if on),
        "half_only": sum(1 for on, half, _ in pins if not on and half),
        "off_only": sum(1 for on, half, off in pins if not on and not half and off),
        "none": sum(1 for point in pins if not any(point)),
        "other": sum(len(result.figures["other"]) for result in results),
        "cells_none": sum(1 for result in results if any(not count for count in result.figures["points"].values())),
    }


def _access_counts(results):
    if not results:
        return []
    counts = access_counts(results)
    return [
        "",
        "## Pin access",
        "",
        "An access point is a DEFAULT mcon via of the technology LEF centred on a met1 track and on the "
        "manufacturing grid, "
        "whose li1 overlaps the pin clear of other li1 and whose met1 keeps met1 spacing to obstructions and other "
        "pins. Each pin is counted by the best kind of point it has: x on an li1 track, on a half-track, or off "
        "both. Pins only on met1 or above are not checked.",
        "",
        "| signal pins | count |",
        "|---|---|",
        f"| on li1, checked | {counts['checked']} |",
        f"| with an access point on an li1 track | {counts['on_track']} |",
        f"| with access points at half-tracks, none on a track | {counts['half_only']} |",
        f"| with access points off the li1 tracks only | {counts['off_only']} |",
        f"| with no access point | {counts['none']}, in {counts['cells_none']} cells |",
        f"| not on li1, not checked | {counts['other']} |",
    ]


def grid_counts(results):
    """LEF coordinates, GDS coordinates and texts checked, and the GDS points off the grid with their cells."""
    cells = [result for result in results if not result.item.startswith("site ")]
    return {
        "lef": sum(result.figures["values"] for result in cells),
        "gds": sum(result.figures["gds_values"] for result in cells),
        "texts": sum(result.figures["gds_texts"] for result in cells),
        "gds_findings": sum(result.figures["gds_findings"] for result in cells),
        "gds_cells": sum(1 for result in cells if result.figures["gds_findings"]),
    }


def _grid_counts(results):
    counts = grid_counts(results)
    return [
        "",
        "## Grid",
        "",
        "The GDS part of the grid check holds the layers that the kit's KLayout deck does not hold to the grid "
        "(pin, label and boundary purposes) and every text origin; the deck's own layers are signoff's `drc`.",
        "",
        "| coordinates | checked | off the grid |",
        "|---|---|---|",
        f"| LEF | {counts['lef']} | {sum(len(result.findings) for result in results) - counts['gds_findings']} |",
        f"| GDS vertices and texts | {counts['gds']} and {counts['texts']} | {counts['gds_findings']}, "
        f"in {counts['gds_cells']} cells |",
    ]


def openroad_comparison(library, cells, folder):
    """OpenROAD's pin access compared with the check on the signed-off cells: [Row] and the wall time."""
    return openroad.comparison(library, cells, folder)


def _openroad_section(rows, seconds, cells, config_path):
    counts = openroad.tally(rows)
    lines = [
        "",
        "## Pin access against OpenROAD",
        "",
        f"OpenROAD's own pin access (`pin_access` with its default number of points, as detailed route uses it) ran "
        f"on one instance of each of the {len(cells)} cells of `{config_path}` in {seconds:.1f} s, and each signal "
        f"pin on li1 is compared with the check.",
        "",
        "| pins | count |",
        "|---|---|",
    ]
    lines += [f"| {label} | {counts[verdict]} |" for verdict, label in openroad.VERDICTS.items()]
    lines += [
        f"| OpenROAD points, all pins | {counts['points']} |",
        f"| of them on li1 at a met1 track | {counts['tracked']} |",
        f"| of those, points of the check | {counts['shared']} |",
        "",
    ]
    disagreements = [row for row in rows if row.verdict in ("check", "openroad")]
    if not disagreements:
        lines.append("The check and OpenROAD agree on whether every pin is reached.")
        return lines
    lines += ["Each disagreement, with the pin's li1 boxes (x0, y0, x1, y1 in um) and both tools' points:", ""]
    for row in disagreements:
        theirs = " ".join(f"({pin_um(point.x)}, {pin_um(point.y)}) {point.layer} x {point.x_track} y {point.y_track}"
                          for point in row.points) or "none"
        lines += [f"- `{row.cell}` {row.pin}, {openroad.VERDICTS[row.verdict]}",
                  f"  - li1: {', '.join('(' + ', '.join(box) + ')' for box in row.shape) or 'none'}",
                  f"  - check: {pin_access.describe(row.access)}",
                  f"  - OpenROAD: {theirs}"]
    return lines


def pin_um(value):
    return f"{value / 1000:g}"


def main(args):
    start = time.monotonic()
    try:
        library = open_library(args.library, args.kit, tap=args.tap)
        if library.name == OWN:
            raise StudyError(f"the study reads a kit library; run otter-lint check on {OWN}")
        print(f"study: {library.name}, {len(library.cells)} cells from {library.tech_lef.parent.parent}", flush=True)
        own = own_checks(library)
        own_seconds = time.monotonic() - start
        counts = ", ".join(f"{check} {sum(len(result.findings) for result in own[check])}" for check in CHECKS)
        print(f"study: otter-lint checks on {len(library.cells)} cells in {own_seconds:.1f} s, findings: {counts}", flush=True)
        grid = grid_counts(own["grid"])
        print(f"study: grid on {grid['lef']} LEF coordinates, and on {grid['gds']} GDS coordinates and {grid['texts']} "
              f"texts outside the deck's layers: {grid['gds_findings']} GDS points off the grid in "
              f"{grid['gds_cells']} cells", flush=True)
        access = access_counts(own["pin_access"])
        print(f"study: pin access on {access['checked']} signal pins on li1: {access['on_track']} reached on an li1 "
              f"track, {access['half_only']} at half-tracks and none on a track, {access['off_only']} off the "
              f"tracks only, {access['none']} with no access point (in {access['cells_none']} cells); "
              f"{access['other']} not on li1, not checked", flush=True)

        # Sign off a fixed list of kit cells on a run-time copy
        name, cells, layout, lefs = read_config(args.config)
        root = library.tech_lef.parent.parent
        kit_files = {path.name: path for path in (root / "lef" / f"{library.name}.lef", library.tech_lef)}
        copy_views(library, cells, layout, lefs, kit_files)
        signoff_start = time.monotonic()
        signoff = run_signoff(args.config, name, cells)
        signoff_seconds = time.monotonic() - signoff_start

        # Compare pin access with OpenROAD's on the same cells
        rows, seconds = openroad_comparison(library, cells, Path("build", "study", "hd", "openroad"))
        print(f"study: OpenROAD pin access on the {len(cells)} cells of {args.config}, "
              f"{openroad.summary(openroad.tally(rows))}", flush=True)
    except (QAError, StudyError, openroad.OpenroadError) as error:
        print(f"study: could not run: {error}", file=sys.stderr, flush=True)
        return 1

    counts = ", ".join(f"{check} {len(signoff[check]['failed'])} of {signoff[check]['items']}" for check in SIGNOFF_CHECKS)
    print(f"study: signoff on {len(cells)} cells in {signoff_seconds:.1f} s, failing items: {counts}", flush=True)
    write_report(args.report, library, own, own_seconds, signoff, signoff_seconds, cells, args.config, (rows, seconds))
    print(f"study: report written to {args.report}", flush=True)
    return 0
