# ngspice sessions

import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# Run in the HSPICE mode of signoff's own runs, which read this file from the run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURES = (
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"error", re.IGNORECASE),
)


class NgspiceError(RuntimeError):
    pass


@dataclass
class Session:
    deck: Path
    log: Path
    values: dict
    seconds: float


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice not found on PATH, install ngspice")
    return path


def failure(text, deck):
    for number, line in enumerate(text.splitlines(), 1):
        if any(pattern.search(line) for pattern in FAILURES):
            return f"{deck}: ngspice reported a failure at output line {number}: {line.strip()}"
    return None


def parse(text, expected, deck="deck"):
    """The expected "name = value" lines of a session's output, as floats."""
    reason = failure(text, deck)
    if reason:
        raise NgspiceError(reason)

    expected = set(expected)
    values, seen = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        match = RESULT.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, raw = match.groups()
        if name in seen:
            raise NgspiceError(f"{deck}: {name} is printed twice, at output lines {seen[name]} and {number}")
        seen[name] = number

        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{deck}: garbled value at output line {number}: {line.strip()}")
        values[name] = value

    missing = sorted(expected - values.keys())
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise NgspiceError(f"{deck}: no value printed for {shown}")
    return values


def write_spiceinit(folder):
    # Replace the file whole, because sessions that share the folder may be starting
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(SPICEINIT)
    os.replace(temporary, path)


def run(deck_text, folder, name, expected):
    """Run one deck as one ngspice session with one thread, and read its expected values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    write_spiceinit(folder)

    # Keep every solver and library on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    # Keep stderr apart, because ngspice's notes there can land in the middle of printed lines
    start = time.monotonic()
    result = subprocess.run(
        [executable(), "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.PIPE, env=environment, text=True, errors="replace",
    )
    seconds = time.monotonic() - start

    text = result.stdout + "\n" + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        reason = failure(text, deck)
        if reason is None:
            last = [line.strip() for line in text.splitlines() if line.strip()][-1:] or ["no output"]
            reason = f"{deck}: last output line: {last[0]}"
        raise NgspiceError(f"ngspice exited {result.returncode}; {reason}")
    return Session(deck, log, parse(text, expected, deck), seconds)


class Pool:
    """Sessions run in parallel, at most `jobs` at once, with their progress printed."""

    def __init__(self, jobs):
        if jobs < 1:
            raise NgspiceError(f"jobs must be at least 1, not {jobs}")
        self.executor = ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.sessions = 0
        self.seconds = 0.0

    def say(self, text):
        with self.lock:
            print(text, flush=True)

    def submit(self, deck_text, folder, name, expected):
        def session():
            result = run(deck_text, folder, name, expected)
            with self.lock:
                self.sessions += 1
                self.seconds += result.seconds
            return result
        return self.executor.submit(session)

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)
