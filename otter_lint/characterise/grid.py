# Characterisation grid

import math
from dataclasses import dataclass

# Index grid of sky130_fd_sc_hd at tt_025C_1v80 (del_1_7_7)
KIT_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
KIT_LOADS_PF = (0.0005, 0.00130547, 0.00340849, 0.00889933, 0.0232356, 0.0606665, 0.158396)

# Keep six slews and the five lightest loads, because an X1 gate with 0.36 um output devices
# does not drive the kit's 60 fF and 160 fF loads within a sensible slew
SLEW_ENTRIES = (0, 2, 3, 4, 5, 6)
LOAD_ENTRIES = (0, 1, 2, 3, 4)

# Thresholds of the kit's Liberty, in shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple
    loads_pf: tuple

    def __post_init__(self):
        for name, values in (("slews", self.slews_ns), ("loads", self.loads_pf)):
            if not values or not all(math.isfinite(value) and value > 0 for value in values) or list(values) != sorted(set(values)):
                raise GridError(f"{name} {values} must be positive and rising")

    @property
    def size(self):
        return f"{len(self.slews_ns)}x{len(self.loads_pf)}"

    def points(self):
        return [(i, j) for i in range(len(self.slews_ns)) for j in range(len(self.loads_pf))]


def ramp_ns(slew_ns):
    """Time of a straight input ramp from rail to rail whose 20 % to 80 % time is slew_ns."""
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


def nearest(values, target):
    """The entry of values closest to target."""
    return min(range(len(values)), key=lambda k: abs(values[k] - target))


def spread(values, count):
    """count entries of values, both ends included, spread evenly."""
    if not 1 <= count <= len(values):
        raise GridError(f"a grid can hold 1 to {len(values)} of {values}, not {count}")
    if count == 1:
        return (values[0],)
    return tuple(values[round(k * (len(values) - 1) / (count - 1))] for k in range(count))


def default():
    return Grid(tuple(KIT_SLEWS_NS[k] for k in SLEW_ENTRIES), tuple(KIT_LOADS_PF[k] for k in LOAD_ENTRIES))


def trimmed(slews, loads):
    """A smaller grid taken from the default one, for a quick run or a benchmark."""
    full = default()
    return Grid(spread(full.slews_ns, slews), spread(full.loads_pf, loads))
