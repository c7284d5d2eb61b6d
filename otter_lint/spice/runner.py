# ngspice runner

import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# Run in the HSPICE mode of signoff's own runs, which read this file from the run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ONE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

NAME = re.compile(r"\s*([^\s=]+)")
VALUE = re.compile(r"\s*([^\s=]+)\s*=\s*(\S+)\s*")
FAILURE = re.compile(
    r"error|fatal|simulation interrupted|doanalyses:|warning from checkvalid|iteration limit|"
    r"singular matrix|timestep too small|no convergence",
    re.IGNORECASE,
)
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
CAUSE_LINES = 4
SHOWN = 120


class NgspiceError(RuntimeError):
    pass


@dataclass
class Session:
    deck: Path
    log: Path
    values: dict
    seconds: float
    cpu_seconds: float


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice not found on PATH, install ngspice")
    return path


def shorten(line):
    return line if len(line) <= SHOWN else line[:SHOWN - 3] + "..."


def cause(following):
    """The lines after an error line, up to the next failure or a blank line."""
    # ngspice prints "Error on line N" first, then the netlist line and only then the cause, such as
    # "could not find a valid modelname", so the error line alone does not say what went wrong
    found = []
    for line in following[:CAUSE_LINES]:
        if not line.strip() or FAILURE.search(line) or FALLBACK.search(line):
            break
        found.append(shorten(line.strip()))
    return "".join(f" | {line}" for line in found)


def failure(text, deck):
    """The first failure in a session's output, with the lines that give its cause."""
    lines = text.splitlines()
    for index, line in enumerate(lines, 1):
        # Refuse the transient fallback, which ignores .nodeset, so its state says nothing of the one set
        if FALLBACK.search(line):
            return (f"{deck}: the operating point did not converge, ngspice fell back to a transient op "
                    f"at output line {index}")
        if FAILURE.search(line):
            return f"{deck}: ngspice reported a failure at output line {index}: {line.strip()}{cause(lines[index:])}"
    return None


def parse(text, expected, deck="deck"):
    """The expected "name = value" lines of a session's output, as floats."""
    reason = failure(text, deck)
    if reason:
        raise NgspiceError(reason)

    wanted = {name.lower(): name for name in expected}
    values, seen = {}, {}
    for index, line in enumerate(text.splitlines(), 1):
        first = NAME.match(line)
        if not first or first[1].lower() not in wanted:
            continue
        name = wanted[first[1].lower()]
        if name in seen:
            raise NgspiceError(f"{deck}: {name} is printed twice, at output lines {seen[name]} and {index}")
        seen[name] = index

        # Refuse a line without "=", a value that is no number, and nan or inf
        match = VALUE.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{deck}: garbled value at output line {index}: {line.strip()}")
        values[name] = value

    missing = [name for name in wanted.values() if name not in values]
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


def launch(deck):
    """Run ngspice on a deck in its folder: the output, the exit status, and wall and CPU seconds."""
    environment = dict(os.environ, **ONE_THREAD)
    command = [executable(), "-b", deck.name]

    # Keep stderr apart, because ngspice's notes there can land in the middle of printed lines
    with tempfile.TemporaryFile() as stdout, tempfile.TemporaryFile() as stderr:
        start = time.monotonic()
        process = subprocess.Popen(command, cwd=deck.parent, stdin=subprocess.DEVNULL, stdout=stdout,
                                   stderr=stderr, env=environment)

        # Reap the child with wait4 for its own CPU time, since RUSAGE_CHILDREN would also count the
        # sessions that other threads of a pool reaped meanwhile
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = time.monotonic() - start

        texts = []
        for handle in (stdout, stderr):
            handle.seek(0)
            texts.append(handle.read().decode(errors="replace"))
    return "\n".join(texts), process.returncode, seconds, usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, expected):
    """Run one deck as one ngspice session with one thread, and read its expected values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    write_spiceinit(folder)

    text, status, seconds, cpu_seconds = launch(deck)
    log.write_text(text)
    if status != 0:
        reason = failure(text, deck)
        if reason is None:
            last = [line.strip() for line in text.splitlines() if line.strip()][-1:] or ["no output"]
            reason = f"{deck}: last output line: {shorten(last[0])}"
        raise NgspiceError(f"ngspice exited {status}; {reason}")
    return Session(deck, log, parse(text, expected, deck), seconds, cpu_seconds)


class Pool:
    """Sessions run in parallel, at most `jobs` at once, with their progress printed."""

    def __init__(self, jobs):
        if jobs < 1:
            raise NgspiceError(f"jobs must be at least 1, not {jobs}")
        self.executor = ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.sessions = 0
        self.seconds = 0.0
        self.cpu_seconds = 0.0

    def say(self, text):
        with self.lock:
            print(text, flush=True)

    def submit(self, deck_text, folder, name, expected):
        def session():
            result = run(deck_text, folder, name, expected)
            with self.lock:
                self.sessions += 1
                self.seconds += result.seconds
                self.cpu_seconds += result.cpu_seconds
            return result
        return self.executor.submit(session)

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)
