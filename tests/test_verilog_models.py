# Verilog model tests

import itertools
import json
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from otter_lint.gates import GATES

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS = REPOSITORY / "library" / "cells"
FAMILIES = sorted(path.name for path in CELLS.iterdir() if path.is_dir())
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
INPUT_NAMES = "ABCD"
TIMEOUT_S = 120

SEQUENCE_COUNTS = {2: 6, 3: 51, 4: 748}


class SimulationError(RuntimeError):
    pass


def model_path(family):
    return CELLS / family / f"otter_ncl__{family}.v"


# Reference model

def resolve(gate, inputs, state):
    """Next X for inputs and state over 0, 1 and x, as '0', '1' or 'x'."""
    choices = [(0, 1) if value == "x" else (int(value),) for value in inputs]
    states = (0, 1) if state == "x" else (int(state),)
    outcomes = {
        gate.next(levels, start)
        for levels in itertools.product(*choices)
        for start in states
    }
    return str(outcomes.pop()) if len(outcomes) == 1 else "x"


def expected_outputs(family, vectors):
    gate = GATES[family]
    state = "x"
    outputs = []
    for vector in vectors:
        state = resolve(gate, vector, state)
        outputs.append(state)
    return outputs


# Stimulus

def ndn_sequences(width):
    for size in range(1, width + 1):
        for subset in itertools.combinations(range(width), size):
            for rising in itertools.permutations(subset):
                for falling in itertools.permutations(subset):
                    yield rising, falling


def sequence_vectors(width, rising, falling):
    levels = ["0"] * width
    vectors = ["".join(levels)]
    for order, level in ((rising, "1"), (falling, "0")):
        for index in order:
            levels[index] = level
            vectors.append("".join(levels))
    return vectors


# Icarus Verilog

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} not found on PATH, install Icarus Verilog")
    return path


def bench_source(cell, width, count):
    connections = ", ".join(
        [".X(X)"] + [f".{INPUT_NAMES[index]}(inputs[{width - 1 - index}])" for index in range(width)]
    )
    return f"""`timescale 1ns / 1ps
`default_nettype none

module testbench;

    reg  [{width - 1}:0] vectors [0:{count - 1}];
    reg  [{width - 1}:0] inputs;
    wire       X;
    integer    step;

    {cell} dut ({connections});

    initial begin
        $readmemb("vectors.mem", vectors);
        for (step = 0; step < {count}; step = step + 1) begin
            inputs = vectors[step];
            #1 $display("step %0d %b %b", step, inputs, X);
        end
        $finish(0);
    end

endmodule

`default_nettype wire
"""


def run(command, workdir):
    result = subprocess.run(
        command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S
    )
    if result.returncode != 0 or result.stderr.strip():
        raise SimulationError(
            f"{Path(command[0]).name} exited {result.returncode}\n{result.stdout}{result.stderr}"
        )
    return result.stdout


def read_transcript(text, vectors):
    lines = text.splitlines()
    if len(lines) != len(vectors):
        raise SimulationError(f"expected {len(vectors)} lines, got {len(lines)}:\n{text[:2000]}")
    outputs = []
    for index, (line, vector) in enumerate(zip(lines, vectors)):
        match = re.fullmatch(r"step (\d+) ([01xz]+) ([01xz])", line)
        if match is None:
            raise SimulationError(f"unparsed line {index + 1}: {line!r}")
        if int(match.group(1)) != index or match.group(2) != vector:
            raise SimulationError(f"line {index + 1} is {line!r}, expected step {index} {vector}")
        outputs.append(match.group(3))
    return outputs


def simulate(model, family, vectors, workdir):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    width = len(vectors[0])
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "vectors.mem").write_text("\n".join(vectors) + "\n")
    bench = workdir / "testbench.v"
    bench.write_text(bench_source(f"otter_ncl__{family}_1", width, len(vectors)))
    compiled = workdir / "testbench.vvp"

    # Compile and run
    started = time.monotonic()
    run([iverilog, "-g2012", "-Wall", "-s", "testbench", "-o", str(compiled), str(model), str(bench)], workdir)
    transcript = run([vvp, "-n", str(compiled)], workdir)
    elapsed = time.monotonic() - started
    print(f"{model.name}: {len(vectors)} steps simulated in {elapsed:.2f} s")
    return read_transcript(transcript, vectors)


def compare(model, family, vectors, workdir):
    observed = simulate(model, family, vectors, workdir)
    expected = expected_outputs(family, vectors)
    return [
        (index, vector, want, got)
        for index, (vector, want, got) in enumerate(zip(vectors, expected, observed))
        if want != got
    ]


def ndn_check(model, family, workdir):
    width = len(GATES[family].inputs)
    sequences = list(ndn_sequences(width))
    vectors = [vector for rising, falling in sequences for vector in sequence_vectors(width, rising, falling)]
    mismatches = compare(model, family, vectors, workdir)
    print(f"{family}: {len(sequences)} NULL-DATA-NULL sequences, {len(mismatches)} mismatches")
    return len(sequences), mismatches


# Netlist and model parsing

def subckt_ports(path):
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            if not words or words[0] != path.stem:
                raise ValueError(f"{path.name}: .subckt names {words[:1]}, expected {path.stem}")
            if any("=" in word for word in words):
                raise ValueError(f"{path.name}: .subckt carries parameters, not handled here")
            return words[1:]
    raise ValueError(f"{path.name}: no .subckt line")


def module_ports(text, module):
    match = re.search(rf"^module\s+{module}\s*\((.*?)\)\s*;", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError(f"no module {module}")
    return [word.strip() for word in match.group(1).split(",") if word.strip()]


def table_rows(text, width):
    match = re.search(r"^\s*table\s*$(.*?)^\s*endtable\s*$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError("no UDP table")
    rows = []
    for line in match.group(1).splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        row = re.fullmatch(rf"((?:[01x?b]\s+){{{width}}}):\s+([01x?b])\s+:\s+([01x-])\s*;", line)
        if row is None:
            raise ValueError(f"unparsed table row {line!r}")
        rows.append((row.group(1).split(), row.group(2), row.group(3)))
    return rows


def load_definition(family):
    path = CELLS / family / "definition.json"
    assert path.is_file(), f"{family} has no definition.json"
    return json.loads(path.read_text())


# Model behaviour

@pytest.mark.parametrize("family", sorted(GATES))
def test_ndn_sequences_match_reference(family, tmp_path):
    count, mismatches = ndn_check(model_path(family), family, tmp_path)
    width = len(GATES[family].inputs)
    assert count == SEQUENCE_COUNTS[width]
    assert mismatches == [], f"{family}: first mismatches {mismatches[:5]}"


@pytest.mark.parametrize("family", sorted(GATES))
def test_unknown_inputs_give_x_or_hold(family, tmp_path):
    width = len(GATES[family].inputs)
    low, high, unknown = "0" * width, "1" * width, "x" * width
    starts = {"0": [low], "1": [high], "x": [low, unknown]}

    # Apply every 0/1/x input from each starting X
    vectors = []
    for state, preamble in starts.items():
        assert expected_outputs(family, preamble)[-1] == state
        for combination in itertools.product("01x", repeat=width):
            vectors += preamble + ["".join(combination)]

    mismatches = compare(model_path(family), family, vectors, tmp_path)
    print(f"{family}: {len(vectors)} steps with unknown inputs, {len(mismatches)} mismatches")
    assert mismatches == [], f"{family}: first mismatches {mismatches[:5]}"


@pytest.mark.parametrize("family", sorted(GATES))
def test_udp_rows_do_not_conflict(family):
    width = len(GATES[family].inputs)
    rows = table_rows(model_path(family).read_text(), width)
    levels = {"0": "0", "1": "1", "x": "x", "b": "01", "?": "01x"}
    outputs = {}
    for inputs, state, output in rows:
        for cell in itertools.product(*[levels[symbol] for symbol in inputs + [state]]):
            outputs.setdefault(cell, set()).add(output)
    conflicts = {cell: symbols for cell, symbols in outputs.items() if len(symbols) > 1}
    print(f"{family}: {len(rows)} rows, {len(conflicts)} conflicting entries")
    assert conflicts == {}


def test_wrong_model_is_caught(tmp_path):
    text = model_path("th22").read_text()

    # Turn every hold row into a reset
    broken, count = re.subn(r"^(\s*[01]\s+[01]\s+:\s+\?\s+:\s+)-(\s*;)", r"\g<1>0\2", text, flags=re.MULTILINE)
    assert count == 2, f"expected 2 hold rows in th22, changed {count}"
    model = tmp_path / "otter_ncl__th22.v"
    model.write_text(broken)

    _, mismatches = ndn_check(model, "th22", tmp_path / "sim")
    assert mismatches, "a th22 model without hold rows passed the comparison"


def test_sequence_counts():
    for width in range(1, 6):
        count = sum(1 for _ in ndn_sequences(width))
        closed_form = sum(math.comb(width, size) * math.factorial(size) ** 2 for size in range(1, width + 1))
        print(f"{width} inputs: {count} sequences")
        assert count == closed_form
        if width in SEQUENCE_COUNTS:
            assert count == SEQUENCE_COUNTS[width]
    assert sequence_vectors(3, (2, 0), (0, 2)) == ["000", "001", "101", "001", "000"]


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="iverilog not found"):
        simulate(model_path("th22"), "th22", ["00"], tmp_path)


def test_garbled_transcript_fails():
    vectors = ["00", "11"]
    assert read_transcript("step 0 00 0\nstep 1 11 1\n", vectors) == ["0", "1"]
    for text in ("step 0 00 0\n", "step 0 00 0\nstep 1 10 1\n", "step 0 00 0\nWARNING: x\n"):
        with pytest.raises(SimulationError):
            read_transcript(text, vectors)


# Definitions against schematics and models

@pytest.mark.parametrize("family", FAMILIES)
def test_definition_ports_match_schematic(family):
    definition = load_definition(family)
    assert definition["name"] == family
    assert definition["library"] == "otter_ncl"
    assert definition["file_prefix"] == definition["verilog_name"] == f"otter_ncl__{family}"

    # Check port fields
    for kind, name, direction, supply in definition["ports"]:
        assert kind == ("power" if name in SUPPLIES else "signal"), name
        assert direction in ("input", "output"), name
        assert supply == "", name

    # Compare with every drive's schematic
    names = [port[1] for port in definition["ports"]]
    schematics = sorted((CELLS / family).glob(f"otter_ncl__{family}_*.spice"))
    assert schematics, f"{family} has no schematic"
    for schematic in schematics:
        ports = subckt_ports(schematic)
        print(f"{schematic.name}: {' '.join(ports)}")
        assert ports == names, f"{schematic.name} ports {ports}, definition.json {names}"


@pytest.mark.parametrize("family", FAMILIES)
def test_model_ports_match_definition(family):
    definition = load_definition(family)
    signals = [port for port in definition["ports"] if port[0] == "signal"]
    outputs = [name for _, name, direction, _ in signals if direction == "output"]
    inputs = [name for _, name, direction, _ in signals if direction == "input"]
    text = model_path(family).read_text()
    for supply in SUPPLIES:
        assert re.search(rf"^\s*supply[01]\s+{supply}\s*;", text, re.MULTILINE), supply
    assert module_ports(text, f"otter_ncl__{family}_1") == outputs + inputs


def test_garbled_schematic_fails(tmp_path):
    missing = tmp_path / "otter_ncl__th22_1.spice"
    missing.write_text("* otter_ncl__th22_1 schematic\n.ends otter_ncl__th22_1\n")
    with pytest.raises(ValueError, match="no .subckt"):
        subckt_ports(missing)

    renamed = tmp_path / "otter_ncl__th23_1.spice"
    renamed.write_text(".subckt otter_ncl__th22_1 A B VGND VNB VPB VPWR X\n.ends\n")
    with pytest.raises(ValueError, match="expected otter_ncl__th23_1"):
        subckt_ports(renamed)

    continued = tmp_path / "otter_ncl__th33_1.spice"
    continued.write_text(".subckt otter_ncl__th33_1 A B C\n+ VGND VNB VPB VPWR X\n.ends\n")
    assert subckt_ports(continued) == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="unparsed table row"):
        table_rows("    table\n        1  1  1  :  ?  :  1 ;\n    endtable\n", 2)
    with pytest.raises(ValueError, match="no UDP table"):
        table_rows("module empty; endmodule\n", 2)
