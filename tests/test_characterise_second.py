# Characteriser second checks

import re
import time
from dataclasses import replace
from pathlib import Path

import pytest

from otter_lint.characterise import grid as grids, session
from otter_lint.spice import corners, netlist, runner

REPOSITORY = Path(__file__).resolve().parents[1]
TH22 = "otter_ncl__th22_1"
SCHEMATIC = REPOSITORY / "library" / "cells" / "th22" / f"{TH22}.spice"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}

# Held state A = 1, B = 0 at both values of IQ
HELD = {"A": 1, "B": 0}
HELD_VECTOR = (1, 0)

# Allow 2 %: the operating point and the transient's read at 30 us solve one DC circuit, so only
# current still charging a settling node can part them, and that stays under 0.1 % at both corners
LEAKAGE_TOLERANCE = 0.02
STATE_SPREAD = 5 * LEAKAGE_TOLERANCE
OPERATING_RAIL = 0.01

# Pin A toggling at B = 0, IQ = 0, read at the slow end of the 2 x 2 grid
ENERGY_CORNER = "tt_025C_1v80"
ENERGY_PIN = "A"
ENERGY_SIDE = (0, 0)
ENERGY_STATE = 0
SLEW_ENTRY = 1
ENERGY_TOLERANCE = 0.35

EPSILON_0 = 8.8541878128e-12
NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__special_pfet_01v8_hvt"

# Take |Vt| of MPRA and MPHA as 0.84 V, which ngspice gives the hvt pfet at W 0.36 um, L 0.15 um,
# tt 25 C, with drain, source and body on VPWR. The binned vth0 of the card is a fit, not a threshold.
PFET_THRESHOLD_V = 0.84

PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NOMINAL = re.compile(rf"\{{\s*({NUMBER})\s*\+\s*MC_MM_SWITCH\s*\*.*\}}")
INCLUDE = re.compile(r'^\s*\.include\s+"([^"]+)"', re.IGNORECASE)
BIN_SLACK_M = 1e-12


def say(text):
    print(text, flush=True)


# Session

def simulatable(folder):
    """The TH22 schematic with its devices called as subcircuits, as the kit defines them."""
    # Rename M lines to X calls, because ngspice finds no model for an M line on a kit subcircuit
    drawn = netlist.read(SCHEMATIC, TH22, extracted=False)
    drawn.devices = [replace(device, name=f"X{device.name}") for device in drawn.devices]
    return netlist.write(drawn, Path(folder) / f"{TH22}.spice", f"{TH22} schematic with subcircuit calls")


def characterised(corner_name, folder):
    """Corner, header and netlist paths, and the characteriser's Model of TH22 on a 2 x 2 grid."""
    say(f"ngspice {runner.executable()}, models {corners.models()}")
    corner = corners.find(corner_name)
    options, gmin = corners.spice_options()
    header = folder / "header.spice"
    header.write_text(corners.header(corner, options, corners.models()))
    cell = simulatable(folder)

    # Run one session
    grid = grids.trimmed(2, 2)
    say(f"characterising {TH22} schematic at {corner.name}, gmin {gmin:g}, slews {grid.slews_ns} ns")
    started = time.monotonic()
    model = session.characterise(TH22, corner, grid, header, cell, folder / "session")
    say(f"  {model.runs} runs in {time.monotonic() - started:.1f} s")
    return corner, header, cell, model


# Held states by operating point

def switch_levels(subckt, fixed):
    """Levels of every node, spread from the fixed ones through the devices that the gates turn on."""
    levels = dict(fixed)
    changed = True
    while changed:
        changed = False
        for device in subckt.devices:
            gate = levels.get(device.gate)
            if gate is None or gate != (device.kind == "nfet"):
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near in levels and far not in levels:
                    levels[far] = levels[near]
                    changed = True
    missing = sorted(subckt.nodes() - set(levels))
    assert not missing, f"no on device ties {', '.join(missing)} to a level"
    return levels


def held_levels(subckt, state):
    return switch_levels(subckt, RAILS | HELD | {"X": state, "xb": 1 - state})


def operating_point(header, cell, vdd, folder):
    """Leakage in nW of the held state at IQ = 0 and 1, each from its own copy of TH22 in one .op."""
    schematic = netlist.read(SCHEMATIC, TH22, extracted=False)
    ports, _ = netlist.flat(cell, TH22)
    lines = [f"* {TH22} held at A = 1, B = 0 by operating point", f".include {header.resolve()}",
             f".include {cell.resolve()}", ""]
    expected = []
    for state in (0, 1):
        nets = {"VPWR": f"vpwr{state}", "VPB": f"vpb{state}", "VGND": "0", "VNB": "0", "X": f"x{state}",
                "A": f"a{state}", "B": f"b{state}"}

        # Drive the supplies and the held inputs
        lines += [f"vvpwr{state} vpwr{state} 0 {vdd:g}", f"vvpb{state} vpb{state} 0 {vdd:g}",
                  f"va{state} a{state} 0 {HELD['A'] * vdd:g}", f"vb{state} b{state} 0 {HELD['B'] * vdd:g}",
                  f"xq{state} {' '.join(nets[port] for port in ports)} {TH22}"]

        # Set every inner node and X near the level of the state
        levels = held_levels(schematic, state)
        inner = sorted(node for node in schematic.nodes() if node not in schematic.ports)
        guesses = [f"v(x{state})={levels['X'] * vdd:g}"]
        guesses += [f"v(xq{state}.{node})={levels[node] * vdd:g}" for node in inner]
        lines += [".nodeset " + " ".join(guesses), ""]
        expected += [f"x_q{state}", f"xb_q{state}", f"i_vpwr_q{state}", f"i_vpb_q{state}", f"i_a_q{state}"]

    # Print the levels and the currents
    lines += [".control", "set num_threads=1", "op"]
    for state in (0, 1):
        for name, vector in ((f"x_q{state}", f"v(x{state})"), (f"xb_q{state}", f"v(xq{state}.xb)"),
                             (f"i_vpwr_q{state}", f"i(vvpwr{state})"), (f"i_vpb_q{state}", f"i(vvpb{state})"),
                             (f"i_a_q{state}", f"i(va{state})")):
            lines += [f"let {name} = {vector}", f"print {name}"]
    lines += [".endc", ".end", ""]
    values = runner.run("\n".join(lines), folder, "held_op", expected).values

    # Check each copy sits in its state, then sum the power drawn at VDD
    powers = {}
    for state in (0, 1):
        for net, rail in (("x", state), ("xb", 1 - state)):
            level = values[f"{net}_q{state}"]
            say(f"  operating point IQ={state}: {net} at {level:.4f} V")
            assert abs(level - rail * vdd) <= OPERATING_RAIL * vdd, \
                f"IQ={state}: the operating point left {net} at {level:.4f} V, not at {rail * vdd:g} V"
        drawn_current = values[f"i_vpwr_q{state}"] + values[f"i_vpb_q{state}"] + values[f"i_a_q{state}"]
        powers[state] = -vdd * drawn_current * 1e9
    return powers


@pytest.mark.parametrize("corner_name", CORNERS)
def test_held_leakage_agrees_with_an_operating_point(corner_name, tmp_path):
    corner, header, cell, model = characterised(corner_name, tmp_path)
    measured = {state: power for vector, state, power in model.leakage if vector == HELD_VECTOR}
    assert sorted(measured) == [0, 1], f"the Model holds A=1 B=0 at IQ {sorted(measured)}, not at 0 and 1"

    say(f"solving the operating point of A=1 B=0 at IQ=0 and IQ=1 at {corner.name}")
    second = operating_point(header, cell, corner.vdd, tmp_path / "operating_point")

    # Compare each state within the tolerance
    for state in (0, 1):
        ratio = measured[state] / second[state]
        say(f"  IQ={state}: characteriser {measured[state] * 1e3:.5g} pW, operating point "
            f"{second[state] * 1e3:.5g} pW, ratio {ratio:.4f}")
        assert second[state] > 0, f"IQ={state}: the operating point draws {second[state]:.4g} nW"
        assert abs(ratio - 1) <= LEAKAGE_TOLERANCE, (f"IQ={state} leaks {measured[state]:.5g} nW in the "
                                                     f"characteriser and {second[state]:.5g} nW at the operating point")

    # Check that the states lie far enough apart for a swap to show
    spread = max(second.values()) / min(second.values()) - 1
    say(f"  the two states differ by {spread:.0%}, against a tolerance of {LEAKAGE_TOLERANCE:.0%}")
    assert spread > STATE_SPREAD, f"IQ=0 and IQ=1 differ by {spread:.1%} only, so a swap would pass"


# Input energy by hand

def model_file(process, device):
    """The card file of a device that the kit's combined library loads for a process."""
    corner_file = corners.models().parent / "corners" / f"{process}.spice"
    wanted = f"{device}__{process}.pm3.spice"
    for line in corner_file.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and Path(match[1]).name == wanted:
            path = (corner_file.parent / match[1]).resolve()
            assert path.is_file(), f"{corner_file} includes {path}, which does not exist"
            return path
    raise AssertionError(f"{corner_file} includes no {wanted}")


def model_card(path, device, width_um, length_um):
    """The parameters of the one binned card that W and L select, as text."""
    cards, current = [], None
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".model"):
            current = {"name": stripped.split()[1]}
            cards.append(current)
        elif current is not None and stripped.startswith("+"):
            current.update((key.lower(), text) for key, text in PARAMETER.findall(stripped[1:]))
        elif current is not None and stripped and not stripped.startswith("*"):
            current = None

    # Pick the bin, with a picometre of slack for the rounding of W and L in metres
    width, length = width_um * 1e-6, length_um * 1e-6
    found = [card for card in cards if card["name"].startswith(f"{device}__model.")
             and value(card, "wmin") - BIN_SLACK_M <= width < value(card, "wmax") - BIN_SLACK_M
             and value(card, "lmin") - BIN_SLACK_M <= length < value(card, "lmax") - BIN_SLACK_M]
    assert len(found) == 1, f"{path}: {len(found)} cards of {device} hold W {width_um} um, L {length_um} um"
    return found[0]


def value(card, key):
    """A card parameter as a number, the nominal part of a braced one."""
    assert key in card, f"card {card['name']} has no {key}"
    text = card[key]
    if re.fullmatch(NUMBER, text):
        return float(text)

    # Keep the nominal part, since the kit sets MC_MM_SWITCH to 0 outside Monte Carlo
    match = NOMINAL.fullmatch(text)
    assert match, f"card {card['name']}: cannot read {key} = {text}"
    return float(match[1])


def gate_size(card, device):
    """Width and length in metres that the card's CV model gives the gate."""
    width = device.width * 1e-6 + value(card, "xw") - 2 * value(card, "dwc")
    length = device.length * 1e-6 + value(card, "xl") - 2 * value(card, "dlc")
    return width, length


def rise_charge_fc(subckt, cards, vdd):
    """Charge in fC that A's rise at B = 0, IQ = 0 pushes back into VPWR and VPB.

    MPRA and MPHA have drain, source and body on VPWR or VPB, so all of their gate charge returns
    there. MNSA couples A to xb, which MPHX and MPHB hold at VPWR, through its drain overlap alone.
    MNSA's channel and source, MNHA and every junction face nodes that are floating, on VGND or
    VNB, or still, so they add nothing here.
    """
    total = 0.0
    for name in ("MPRA", "MPHA"):
        device = subckt.device(name)
        card = cards[name]
        width, length = gate_size(card, device)

        # Take the oxide capacitance from toxe
        oxide = value(card, "epsrox") * EPSILON_0 / value(card, "toxe")

        # Count the channel's charge from full inversion up to the threshold, where it empties
        channel = oxide * width * length * (vdd - PFET_THRESHOLD_V)

        # Count overlap and fringe on both sides, with the lightly doped overlap at its full value
        overlap = (value(card, "cgso") + value(card, "cgdo") + 2 * value(card, "cf")
                   + value(card, "cgsl") + value(card, "cgdl")) * width * vdd

        say(f"  {name}: oxide {oxide * 1e3:.3f} fF/um2, gate {width * 1e6:.3f} x {length * 1e6:.4f} um, "
            f"channel {channel * 1e15:.4f} fC, overlap {overlap * 1e15:.4f} fC")
        total += channel + overlap

    # Count MNSA's drain overlap on xb
    device = subckt.device("MNSA")
    card = cards["MNSA"]
    width, _ = gate_size(card, device)
    drain_overlap = (value(card, "cgdo") + value(card, "cf") + value(card, "cgdl")) * width * vdd
    say(f"  MNSA: drain overlap {drain_overlap * 1e15:.4f} fC")
    return (total + drain_overlap) * 1e15


def test_input_energy_agrees_with_a_hand_calculation(tmp_path):
    corner, _, cell, model = characterised(ENERGY_CORNER, tmp_path)
    vdd = corner.vdd
    key = (ENERGY_PIN, ENERGY_SIDE, ENERGY_STATE)
    assert key in model.inputs_power, f"the Model has no input energy for {key}"
    tables = model.inputs_power[key]
    rise, fall = tables["rise_power"][SLEW_ENTRY], tables["fall_power"][SLEW_ENTRY]
    say(f"characteriser: {ENERGY_PIN} at B=0 IQ=0, slew {model.slews_ns[SLEW_ENTRY]} ns: "
        f"rise {rise * 1e3:.4f} fJ, fall {fall * 1e3:.4f} fJ")

    # Check which devices A drives, since the hand model names them
    drawn = netlist.read(SCHEMATIC, TH22, extracted=False)
    driven = sorted(device.name for device in drawn.devices if device.gate == ENERGY_PIN)
    assert driven == ["MNHA", "MNSA", "MPHA", "MPRA"], f"A drives {driven}, which the hand model does not cover"

    # Read the cards that each device's W and L select at the corner
    cards = {}
    for name in ("MPRA", "MPHA", "MNSA"):
        device = drawn.device(name)
        model_name = NFET if device.kind == "nfet" else PFET
        path = model_file(corner.process, model_name)
        cards[name] = model_card(path, model_name, device.width, device.length)
        say(f"  {name}: W {device.width} um, L {device.length} um, card {cards[name]['name']} of {path.name}")

    # Turn the charge into the energy of each edge
    say(f"computing the charge that {ENERGY_PIN} returns to VPWR and VPB at {corner.name}")
    charge = rise_charge_fc(drawn, cards, vdd)
    hand = {"rise": -vdd * charge * 1e-3, "fall": vdd * charge * 1e-3}
    say(f"  hand: {charge:.4f} fC, rise {hand['rise'] * 1e3:.4f} fJ, fall {hand['fall'] * 1e3:.4f} fJ")

    # Compare the signs and sizes of both edges
    assert rise < 0 < fall, f"rise_power {rise:.4g} pJ and fall_power {fall:.4g} pJ do not have the signs of coupling"
    for edge, measured in (("rise", rise), ("fall", fall)):
        ratio = hand[edge] / measured
        say(f"  {edge}: hand over characteriser {ratio:.3f}, "
            f"allowed {1 - ENERGY_TOLERANCE:.2f} to {1 + ENERGY_TOLERANCE:.2f}")
        assert abs(ratio - 1) <= ENERGY_TOLERANCE, \
            f"{edge}_power is {measured * 1e3:.4f} fJ in the characteriser and {hand[edge] * 1e3:.4f} fJ by hand"
