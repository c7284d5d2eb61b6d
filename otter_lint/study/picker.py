# Length picker

import math
from dataclasses import dataclass, field

TIE = 0.005
STACK_GAIN = 0.10
MAX_PASSES = 3

# Slack on the tie and gain bars, so that a figure exactly on a bar counts as on it
SLACK = 1e-12


class PickError(ValueError):
    pass


@dataclass
class Descent:
    choice: dict
    passes: int
    converged: bool
    scores: dict = field(default_factory=dict)
    changes: list = field(default_factory=list)


@dataclass
class StackChoice:
    taken: bool
    length: float
    scores: dict
    gains: dict


def passes(count):
    return f"{count} pass" if count == 1 else f"{count} passes"


def leakage(figures, corners, what):
    """A candidate's leakage at every corner, each finite and positive."""
    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise PickError(f"{what} has no leakage at {', '.join(missing)}")
    for corner in corners:
        value = figures[corner]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PickError(f"{what} has leakage {value!r} at {corner}, not a positive number")
    return {corner: float(figures[corner]) for corner in corners}


def ratios(candidate, reference, corners, what):
    candidate = leakage(candidate, corners, what)
    reference = leakage(reference, corners, "the current choice")
    return [candidate[corner] / reference[corner] for corner in corners]


def score(candidate, reference, corners, what):
    """The geometric mean over the corners of the leakage against the reference."""
    values = ratios(candidate, reference, corners, what)
    return math.exp(sum(math.log(value) for value in values) / len(values))


def worst(candidate, reference, corners, what):
    return max(ratios(candidate, reference, corners, what))


def pick(candidates, current, corners):
    """The length of least score against the current one, among those no corner makes worse.

    A length that leaks more than TIE above the current one at any corner is not taken. Among the rest, a
    score within TIE of the least ties with it. The current length is kept when it ties, so that a finished
    descent run again changes nothing; otherwise the shortest tied length is taken, the fastest at the same
    area.
    """
    if current not in candidates:
        raise PickError(f"the current length {current} is not among the candidates")
    scores = {
        length: score(figures, candidates[current], corners, f"length {length}")
        for length, figures in candidates.items()
    }
    allowed = [
        length for length, figures in candidates.items()
        if worst(figures, candidates[current], corners, f"length {length}") <= 1 + TIE + SLACK
    ]
    least = min(scores[length] for length in allowed)
    tied = [length for length in allowed if scores[length] - least <= TIE * least + SLACK]
    if current in tied:
        return current, scores
    return min(tied), scores


def descend(positions, lengths, start, evaluate, corners, max_passes=MAX_PASSES):
    """Coordinate descent over the positions, each in turn at every length, for at most max_passes.

    evaluate takes a list of choices (position to length) and returns their leakage by corner.
    """
    if not positions:
        raise PickError("there are no positions to size")
    choice = dict(start)
    missing = [position for position in positions if position not in choice]
    if missing:
        raise PickError(f"no starting length for {', '.join(missing)}")

    scores, changes = {}, []
    for number in range(1, max_passes + 1):
        changed = False
        for position in positions:
            trials = [dict(choice, **{position: length}) for length in lengths]
            figures = evaluate(trials)
            if len(figures) != len(trials):
                raise PickError(f"{len(trials)} choices were evaluated into {len(figures)} results")

            candidates = dict(zip(lengths, figures))
            if choice[position] not in candidates:
                candidates[choice[position]] = evaluate([choice])[0]
            chosen, scores[position] = pick(candidates, choice[position], corners)
            if chosen != choice[position]:
                changes.append((number, position, choice[position], chosen))
                choice[position] = chosen
                changed = True
        if not changed:
            return Descent(choice, number, True, scores, changes)
    return Descent(choice, max_passes, False, scores, changes)


def take_stack(base, stacked, corners, gain=STACK_GAIN):
    """Take a stack only if it cuts leakage by at least `gain` at every corner."""
    base = leakage(base, corners, "the unstacked choice")
    stacked = leakage(stacked, corners, "the stack")
    gains = {corner: 1 - stacked[corner] / base[corner] for corner in corners}
    return all(value >= gain - SLACK for value in gains.values()), gains


def choose_stack(base, candidates, corners, gain=STACK_GAIN):
    """The best stack over the rail-side lengths, and whether it clears the bar."""
    if not candidates:
        raise PickError("there are no stack candidates")
    scores = {
        length: score(figures, base, corners, f"the stack at length {length}")
        for length, figures in candidates.items()
    }
    least = min(scores.values())
    length = min(length for length, value in scores.items() if value - least <= TIE * least + SLACK)
    taken, gains = take_stack(base, candidates[length], corners, gain)
    return StackChoice(taken, length, scores, gains)
