# Pin access against OpenROAD

import dataclasses
import json
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from . import pin_access
from .library import OWN, QAError, open_library

SCRIPT = Path(__file__).with_name("openroad_access.py")
OUTPUT = "access_points.json"
LOG = "openroad.log"
THREADS = 1

# 34 kit cells took 32 to 51 s in CI; a run this long has hung, and fails
TIMEOUT_S = 900

POSITIONS = ("on", "half", "off")
ERROR_LINE = re.compile(r"^(\[ERROR |Error:|Traceback )")

# What each pin comes to, in the order reported
VERDICTS = {"both": "both reach", "neither": "neither reaches", "check": "only the check reaches",
            "openroad": "only OpenROAD reaches"}


class OpenroadError(Exception):
    """The OpenROAD run failed, or left no output that can be read."""


@dataclasses.dataclass(frozen=True)
class Point:
    x: int
    y: int
    layer: str
    x_track: str
    y_track: str


@dataclasses.dataclass
class Row:
    """One pin's verdict, with the check's points and OpenROAD's."""
    cell: str
    pin: str
    verdict: str
    access: object
    points: list
    shape: list = dataclasses.field(default_factory=list)

    def tracked(self):
        """OpenROAD's points on the pin layer at a met1 track, which the check's definition covers."""
        return [point for point in self.points if point.layer == pin_access.PIN_LAYER and point.y_track == "on"]

    def shared(self):
        """Those of them that are points of the check too."""
        return [point for point in self.tracked() if holds(self.access, point)]


def holds(access, point):
    """Whether a point in nm lies in the check's intervals."""
    x, y = point.x * 1000, point.y * 1000
    return any(low <= x <= high for low, high in access.tracks.get(y, []))


def parse(path):
    """{cell: {pin: [Point]}} from the JSON file of the run; anything missing or garbled raises."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise OpenroadError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise OpenroadError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict) or data.get("units") != "nm" or not isinstance(data.get("cells"), dict) \
            or not data["cells"]:
        raise OpenroadError(f"{path} holds no cells in nm")

    cells = {}
    for cell, found in data["cells"].items():
        pins = found.get("pins") if isinstance(found, dict) else None
        if not isinstance(pins, dict):
            raise OpenroadError(f"{path}: cell {cell} has no pins")
        cells[cell] = {}
        for pin, points in pins.items():
            if not isinstance(points, list):
                raise OpenroadError(f"{path}: {cell} pin {pin} has no list of points")
            cells[cell][pin] = [_point(path, cell, pin, point) for point in points]
    return cells


def _point(path, cell, pin, point):
    try:
        x, y, layer = point["x"], point["y"], point["layer"]
        tracks = (point["x_track"], point["y_track"])
        if not (type(x) is int and type(y) is int and isinstance(layer, str)
                and all(track in POSITIONS for track in tracks)):
            raise TypeError
    except (TypeError, KeyError):
        raise OpenroadError(f"{path}: {cell} pin {pin} has a garbled point {point!r}") from None
    return Point(x, y, layer, *tracks)


def judge(returncode, log, output):
    """Raise unless OpenROAD exited 0, printed no error and left its output."""
    errors = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if returncode != 0:
        raise OpenroadError(f"OpenROAD exited {returncode}" + (f": {errors[0]}" if errors else ""))
    if errors:
        raise OpenroadError(f"OpenROAD printed an error: {errors[0]}")
    if not Path(output).is_file():
        raise OpenroadError(f"OpenROAD left no {output}")


def run(library, folder, cells=None):
    """Run OpenROAD's pin access on one instance of each cell; the points and the wall time."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise OpenroadError("openroad not found on PATH")
    cells = list(cells or library.cells)

    # Start from an empty folder, so that no earlier output can be read
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    output = (folder / OUTPUT).resolve()
    lefs = list(dict.fromkeys(str(library.macros[cell].lef.resolve()) for cell in cells))
    command = [openroad, "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", "-python", str(SCRIPT),
               "--out", str(output), "--tech-lef", str(Path(library.tech_lef).resolve())]
    site_lef = library.sites[0].path.resolve()
    if site_lef != Path(library.tech_lef).resolve():
        command += ["--site-lef", str(site_lef)]
    command += ["--cells", *cells, "--", *lefs]
    print(f"openroad: running pin access on {len(cells)} cells of {library.name} in {folder}", flush=True)

    # Stop the whole process group on a time-out
    start = time.monotonic()
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise OpenroadError(f"OpenROAD ran past {TIMEOUT_S} s, see {folder / LOG}") from None
    seconds = time.monotonic() - start

    text = (folder / LOG).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("openroad_access: "):
            print(f"openroad: {line.removeprefix('openroad_access: ')}", flush=True)
    try:
        judge(returncode, text, output)
    except OpenroadError as error:
        raise OpenroadError(f"{error}, see {folder / LOG}") from None
    print(f"openroad: OpenROAD ran in {seconds:.1f} s wall", flush=True)
    return parse(output), seconds


def compare(cell, check, found, shapes=None):
    """[Row] of one cell: check is {pin: Access} for its pins on li1, found is {pin: [Point]} or None."""
    if found is None:
        raise OpenroadError(f"{cell} is missing from the OpenROAD output")
    missing = sorted(set(check) - set(found))
    if missing:
        raise OpenroadError(f"{cell} pins {', '.join(missing)} are missing from the OpenROAD output")
    rows = []
    for pin, access in sorted(check.items()):
        ours, theirs = access.total > 0, bool(found[pin])
        verdict = ("both" if theirs else "check") if ours else ("openroad" if theirs else "neither")
        rows.append(Row(cell, pin, verdict, access, found[pin], (shapes or {}).get(pin, [])))
    return rows


def line(row):
    """A pin's verdict, with its points by both tools, as a log line."""
    counts = row.access.counts
    tracked, shared = row.tracked(), row.shared()
    text = (f"openroad {row.cell} {row.pin}: {VERDICTS[row.verdict]}; check {row.access.total} points "
            f"({counts['on']} on, {counts['half']} half, {counts['off']} off the li1 tracks), OpenROAD "
            f"{len(row.points)}")
    if row.points:
        text += f" ({len(tracked)} on li1 at a met1 track, {len(shared)} of them points of the check)"
    return text


def tally(rows):
    """Pins by verdict, and OpenROAD's points on li1 at a met1 track, with those the check shares."""
    counts = {verdict: sum(1 for row in rows if row.verdict == verdict) for verdict in VERDICTS}
    counts["pins"] = len(rows)
    counts["points"] = sum(len(row.points) for row in rows)
    counts["tracked"] = sum(len(row.tracked()) for row in rows)
    counts["shared"] = sum(len(row.shared()) for row in rows)
    return counts


def summary(counts):
    return (f"{counts['pins']} signal pins on li1: " + ", ".join(f"{VERDICTS[verdict]} {counts[verdict]}"
                                                                   for verdict in VERDICTS)
            + f"; of OpenROAD's {counts['points']} points, {counts['tracked']} are on li1 at a met1 track and "
              f"{counts['shared']} of those are points of the check")


def shapes_of(library, cell):
    """{pin: [(x0, y0, x1, y1)]} in um, each pin's boxes on the pin layer."""
    drawn = pin_access.shapes(library.macros[cell])
    found = {}
    for box, owner in drawn.layers.get(pin_access.PIN_LAYER, []):
        if owner is not None:
            found.setdefault(owner, []).append(tuple(pin_access.um(value) for value in
                                                     (box.left, box.bottom, box.right, box.top)))
    return found


def comparison(library, cells, folder):
    """Run OpenROAD on the cells and compare pin by pin; [Row] and OpenROAD's wall time."""
    found, seconds = run(library, folder, cells)
    extra = sorted(set(found) - set(cells))
    if extra:
        raise OpenroadError(f"OpenROAD reports cells that were not asked for: {', '.join(extra)}")
    rows = []
    for cell in cells:
        rows += compare(cell, pin_access.access(library, cell), found.get(cell), shapes_of(library, cell))

    # Refuse a comparison of no pin, which would agree on nothing
    if not rows:
        raise OpenroadError(f"no signal pin on {pin_access.PIN_LAYER} in {len(cells)} cells, so nothing was compared")
    return rows, seconds


def main(args):
    try:
        library = open_library(args.library, args.kit, args.build, tap=args.tap)
        cells = args.cells or library.cells
        unknown = [cell for cell in cells if cell not in library.macros]
        if unknown:
            raise QAError(f"{library.name} has no MACRO {', '.join(unknown)}")
        rows, seconds = comparison(library, cells, Path(args.build) / "qa" / "openroad" / library.name)
    except (QAError, OpenroadError) as error:
        print(f"openroad: FAILED: {error}", flush=True)
        return 1
    for row in rows:
        print(line(row), flush=True)
    counts = tally(rows)
    print(f"openroad: {library.name}, {len(cells)} cells, {summary(counts)}; OpenROAD ran in {seconds:.1f} s",
          flush=True)
    return 0
