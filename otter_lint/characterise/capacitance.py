# Input capacitance

from otter_lint.characterise import grid as grids
from otter_lint.characterise.errors import CharacteriseError

# Read the pin's charge at the grid's slew nearest this one
SLEW_NS = 0.05


def pins(gate, grid, quiet, values, vdd, where):
    """Per pin, the largest charge over swing in pF, rising and falling, over the states that hold X."""
    entry = grids.nearest(grid.slews_ns, SLEW_NS)
    found = {}
    for run in quiet:
        if run.slew != entry:
            continue
        rise = -run.value(values, "q_rise_in") / vdd * 1e12
        fall = run.value(values, "q_fall_in") / vdd * 1e12
        for edge, value in (("rise", rise), ("fall", fall)):
            if value <= 0:
                raise CharacteriseError(f"{where}: run {run.name}: pin {run.pin} takes {value:.4g} pF as it "
                                        f"{'rises' if edge == 'rise' else 'falls'}, which is no capacitance")
        rises, falls = found.setdefault(run.pin, ([], []))
        rises.append(rise)
        falls.append(fall)

    missing = [pin for pin in gate.inputs if pin not in found]
    if missing:
        raise CharacteriseError(f"{where}: no run measured the capacitance of {', '.join(missing)}")
    return {pin: {"rise_capacitance": max(rises), "fall_capacitance": max(falls), "capacitance": max(rises + falls)}
            for pin, (rises, falls) in found.items()}
