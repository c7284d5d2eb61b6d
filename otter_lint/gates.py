# Threshold gate facts

import itertools
import json
import re
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
CELLS = REPOSITORY / "library" / "cells"
KIT_CELLS = REPOSITORY / "library" / "kit"
DRIVE = re.compile(r"_(\d+)$")


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Reset:
    pin: str
    value: int


@dataclass(frozen=True)
class Gate:
    """A threshold gate: X rises at the threshold and, with hysteresis, falls only when every input is low.

    Without hysteresis X is the threshold function itself, as in the kit's and2, and3 and maj3.
    """
    family: str
    prefix: str
    inputs: tuple
    weights: tuple
    threshold: int
    reset: Reset | None = None
    counterpart: str | None = None
    hysteresis: bool = True

    def weight(self, vector):
        return sum(weight for weight, level in zip(self.weights, vector) if level)

    def sets(self, vector):
        return self.weight(vector) >= self.threshold

    def holds(self, vector):
        return self.hysteresis and any(vector) and not self.sets(vector)

    def next(self, vector, state, reset=0):
        """X after the inputs settle at vector from X = state, with RESET at its level."""
        if len(vector) != len(self.inputs):
            raise GateError(f"{self.family} has {len(self.inputs)} inputs, not {len(vector)}")
        if reset:
            if self.reset is None:
                raise GateError(f"{self.family} has no reset pin")
            return self.reset.value
        if self.sets(vector):
            return 1
        if not self.holds(vector):
            return 0
        return state

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def states(self):
        """Every input vector with each value that X can hold there, NULL first."""
        found = []
        for vector in self.vectors():
            values = (0, 1) if self.holds(vector) else (self.next(vector, 0),)
            found += [(vector, value) for value in values]
        return found

    def position(self, pin):
        if pin not in self.inputs:
            raise GateError(f"{self.family} has no input {pin}")
        return self.inputs.index(pin)

    def sides(self, pin):
        """Every level of the other inputs, as full vectors with pin low."""
        index = self.position(pin)
        return [vector for vector in self.vectors() if vector[index] == 0]

    def rise_sides(self, pin):
        """Vectors, pin low and X low, from which pin rising sets X."""
        index = self.position(pin)
        found = []
        for vector in self.sides(pin):
            raised = vector[:index] + (1,) + vector[index + 1:]
            if not self.sets(vector) and self.sets(raised):
                found.append(vector)
        return found

    def fall_side(self, pin):
        """The vector, pin high and every other input low, from which pin falling clears X."""
        index = self.position(pin)
        return tuple(int(k == index) for k in range(len(self.inputs)))

    def fall_sides(self, pin):
        """Vectors, pin low, at which X holds high while pin is high and falls as pin falls."""
        index = self.position(pin)
        found = []
        for vector in self.sides(pin):
            raised = vector[:index] + (1,) + vector[index + 1:]
            if self.next(raised, 1) == 1 and self.next(vector, 1) == 0:
                found.append(vector)
        return found

    def function(self):
        """X as a Liberty function, a sum of the least input sets that reach the threshold."""
        if self.hysteresis:
            raise GateError(f"{self.family} holds its state, so X is no function of the inputs")
        terms = []
        for vector in self.vectors():
            least = self.sets(vector) and not any(
                self.sets(vector[:k] + (0,) + vector[k + 1:]) for k, level in enumerate(vector) if level)
            if least:
                terms.append("(" + "&".join(pin for pin, level in zip(self.inputs, vector) if level) + ")")
        return "|".join(sorted(terms, key=lambda term: (len(term), term)))

    def sequences(self):
        """Every NULL-DATA-NULL sequence: a non-empty set of inputs, raised in one order and lowered in one order,
        each as a tuple of input positions."""
        found = []
        for size in range(1, len(self.inputs) + 1):
            for chosen in itertools.combinations(range(len(self.inputs)), size):
                for rising in itertools.permutations(chosen):
                    for falling in itertools.permutations(chosen):
                        found.append((rising, falling))
        return found

    def quiet_sides(self, pin):
        """Vectors with pin low, and values of X, at which pin can rise and fall while X stays put."""
        index = self.position(pin)
        found = []
        for vector in self.sides(pin):
            raised = vector[:index] + (1,) + vector[index + 1:]
            for state in (0, 1):
                if self.next(vector, state) == state and self.next(raised, state) == state:
                    found.append((vector, state))
        return found

    def when(self, vector, state=None, internal="IQ"):
        """A Liberty condition for the inputs at vector, and for the internal node where X holds."""
        terms = [pin if level else f"!{pin}" for pin, level in zip(self.inputs, vector)]
        if state is not None and self.holds(vector):
            terms.append(internal if state else f"!{internal}")
        return "&".join(terms)

    def cell(self, drive=1):
        return f"{self.prefix}_{drive}"


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def read(path):
    """The gate that a definition.json describes, or None for a cell with no threshold."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise GateError(f"{path} cannot be read ({error})") from None
    if not isinstance(data, dict):
        raise GateError(f"{path} does not hold a JSON object")
    if "threshold" not in data:
        if "weights" in data:
            raise GateError(f"{path} gives weights but no threshold")
        return None

    family = data.get("name")
    prefix = data.get("file_prefix")
    if not isinstance(family, str) or not family or not isinstance(prefix, str) or not prefix:
        raise GateError(f"{path} has no name or file_prefix")
    counterpart = data.get("counterpart")
    if counterpart is not None and (not isinstance(counterpart, str) or not counterpart):
        raise GateError(f"{path} counterpart {counterpart!r} must name a kit cell")
    hysteresis = data.get("hysteresis", True)
    if not isinstance(hysteresis, bool):
        raise GateError(f"{path} hysteresis {hysteresis!r} must be true or false")

    # Read the reset pin and its value
    reset = data.get("reset")
    if reset is not None and not hysteresis:
        raise GateError(f"{path} gives a reset pin to a gate without hysteresis, which has no state to reset")
    if reset is not None:
        if (not isinstance(reset, dict) or set(reset) != {"pin", "value"} or not isinstance(reset["pin"], str)
                or not whole(reset["value"]) or reset["value"] not in (0, 1)):
            raise GateError(f"{path} reset must be {{\"pin\": NAME, \"value\": 0 or 1}}, not {reset}")
        reset = Reset(reset["pin"], reset["value"])

    # Take the data inputs in port order
    ports = data.get("ports")
    if not isinstance(ports, list) or not all(isinstance(port, list) and len(port) >= 3 for port in ports):
        raise GateError(f"{path} has no readable ports")
    inputs = tuple(port[1] for port in ports if port[0] == "signal" and port[2] == "input")
    if reset is not None:
        if reset.pin not in inputs:
            raise GateError(f"{path} reset pin {reset.pin} is not an input")
        inputs = tuple(pin for pin in inputs if pin != reset.pin)

    # Check weights and threshold
    weights = data.get("weights")
    threshold = data["threshold"]
    if not isinstance(weights, dict) or sorted(weights) != sorted(inputs):
        raise GateError(f"{path} weights {weights} must name exactly the inputs {', '.join(inputs)}")
    values = tuple(weights[pin] for pin in inputs)
    if any(not whole(value) or value < 1 for value in values):
        raise GateError(f"{path} weights {weights} must be whole numbers of at least 1")
    if not whole(threshold) or not 1 <= threshold <= sum(values):
        raise GateError(f"{path} threshold {threshold} must lie between 1 and {sum(values)}")
    return Gate(family, prefix, inputs, values, threshold, reset, counterpart, hysteresis)


def load(folder=CELLS):
    """Every gate of the library, by family."""
    found = {}
    for path in sorted(Path(folder).glob("*/definition.json")):
        gate = read(path)
        if gate is None:
            continue
        if gate.family in found:
            raise GateError(f"{path} describes {gate.family} again")
        found[gate.family] = gate
    return found


GATES = load()
KIT_GATES = load(KIT_CELLS)


def for_cell(cell, gates=None):
    """The gate of a cell name such as otter_ncl__th22_1, or of a kit cell that library/kit describes."""
    candidates = list(GATES.values()) + list(KIT_GATES.values()) if gates is None else list(gates.values())
    prefix = DRIVE.sub("", cell)
    for gate in candidates:
        if gate.prefix == prefix:
            return gate
    raise GateError(f"{cell} is none of the gates {', '.join(gate.cell() for gate in candidates)}")
