# Block simulation

import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
BENCH = REPOSITORY / "block" / "fa" / "fa_tb.v"
CELLS = REPOSITORY / "library" / "cells"
TOP = "fa_tb"
OPERATIONS = 8
TIMEOUT_S = 300

PASS_LINE = re.compile(rf"{TOP}: PASS (\d+) of (\d+) operations")
FAIL_LINE = re.compile(rf"{TOP}: FAIL \S.*")


class BlockSimError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BlockSimError(f"{name} not found on PATH, install Icarus Verilog")
    return path


def cell_models(cells):
    models = sorted(cells.glob("*/otter_ncl__*.v"))
    if not models:
        raise BlockSimError(f"no cell models otter_ncl__*.v under {cells}")
    return models


def result_line(transcript):
    """The last fa_tb line, which must be the PASS or FAIL line."""
    lines = [line.strip() for line in transcript.splitlines() if line.startswith(f"{TOP}:")]
    if not lines:
        raise BlockSimError(f"no {TOP} result line in the vvp output")
    last = lines[-1]
    if not (PASS_LINE.fullmatch(last) or FAIL_LINE.fullmatch(last)):
        raise BlockSimError(f"unparsed {TOP} result line, the last {TOP} line is {last!r}")
    return last


def verdict(transcript, returncode):
    """None for a pass, otherwise the reason for the failure."""
    try:
        line = result_line(transcript)
    except BlockSimError as error:
        return f"{error} (vvp exited {returncode})"

    if FAIL_LINE.fullmatch(line):
        return f"{line} (vvp exited {returncode})"

    passed, total = (int(group) for group in PASS_LINE.fullmatch(line).groups())
    if passed != OPERATIONS or total != OPERATIONS:
        return f"{line!r} does not cover all {OPERATIONS} operations"
    if returncode != 0:
        return f"vvp exited {returncode} after {line!r}"
    return None


def compile_bench(netlist, workdir, bench, cells):
    iverilog = tool("iverilog")
    compiled = workdir / f"{TOP}.vvp"
    compiled.unlink(missing_ok=True)
    command = [iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(compiled), str(bench), str(netlist)]
    command += [str(model) for model in cell_models(cells)]

    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    output = (result.stdout + result.stderr).strip()
    if output:
        print(output, flush=True)
    if result.returncode != 0 or not compiled.is_file():
        raise BlockSimError(f"iverilog exited {result.returncode} compiling {netlist.name}")
    return compiled


def simulate(compiled, workdir):
    vvp = tool("vvp")
    process = subprocess.Popen(
        [vvp, "-n", str(compiled)], cwd=workdir, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )

    # Kill vvp if it runs past the guard
    # A zero-delay loop that never settles keeps vvp inside one time step, where
    # the testbench's step limit cannot reach it.
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    guard = threading.Timer(TIMEOUT_S, expire)
    guard.start()

    # Echo the transcript as it comes
    lines = []
    try:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
        returncode = process.wait()
    finally:
        guard.cancel()
        process.stdout.close()

    if expired.is_set():
        raise BlockSimError(f"vvp was stopped after the {TIMEOUT_S} s guard")
    if returncode < 0:
        raise BlockSimError(f"vvp was killed by signal {-returncode}")
    return "".join(lines), returncode


def main(netlist, workdir, bench=BENCH, cells=CELLS):
    netlist = Path(netlist).resolve()
    workdir = Path(workdir).resolve()
    bench = Path(bench).resolve()
    cells = Path(cells).resolve()
    sys.stdout.flush()

    # Compile and run
    try:
        if not netlist.is_file():
            raise BlockSimError(f"netlist {netlist} not found")
        if not bench.is_file():
            raise BlockSimError(f"testbench {bench} not found")
        workdir.mkdir(parents=True, exist_ok=True)
        compiled = compile_bench(netlist, workdir, bench, cells)
        transcript, returncode = simulate(compiled, workdir)
        reason = verdict(transcript, returncode)
    except (BlockSimError, OSError, subprocess.SubprocessError) as error:
        reason = str(error)

    if reason is None:
        print(f"block-sim {netlist.name}: PASS", flush=True)
        return 0
    print(f"block-sim {netlist.name}: FAIL {reason}", flush=True)
    return 1
