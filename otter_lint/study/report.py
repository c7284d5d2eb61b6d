# Study report

import csv
import re
from pathlib import Path

from otter_lint.study.leakage import GROUPS
from otter_lint.study.picker import passes
from otter_lint.study.settings import EXCLUDED, EXCLUDED_REASON, REPOSITORY, StudyError


def lef_area(path, cell):
    """Area in um2 from the SIZE of a macro in a LEF file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"LEF {path} cannot be read ({error.strerror})") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise StudyError(f"LEF {path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise StudyError(f"LEF {path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(REPOSITORY)) if path.is_relative_to(REPOSITORY) else str(path)


def header(command):
    return f"Written by otter_lint.study with: {command}"


def write_sweep(path, command, results):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header(command)}\n")
        table = csv.writer(handle)
        table.writerow(["cell", "variant", "corner", "lengths_um", "stack_rail_length_um", "total_pw", "device"]
                       + [f"{group}_pa" for group in GROUPS])
        for result in results:
            for record in result.records:
                lengths = " ".join(f"{position}={record.lengths[position]:g}" for position in result.positions)
                stack = "" if record.stack is None else f"{record.stack:g}"
                for device, figures in record.devices.items():
                    table.writerow(
                        [result.form.name, record.variant, record.corner, lengths, stack, f"{record.power_pw:.6g}", device]
                        + [f"{figures[group]:.6g}" for group in GROUPS]
                    )


def toml_number(value):
    return f"{value:.6g}" if "e" not in f"{value:.6g}" else f"{value:.6e}"


def write_chosen(path, command, results, geometry):
    lines = [f"# {header(command)}", ""]
    lines.append(f"lengths_um = [{', '.join(f'{length:g}' for length in geometry.lengths)}]")
    lines.append("excluded = [" + ", ".join(f'"{model}"' for model in EXCLUDED) + "]")
    lines.append(f'excluded_reason = "{EXCLUDED_REASON}"')
    for result in results:
        descent, stack = result.descent, result.stack
        lines += [
            "",
            f"[{result.form.name}]",
            f'netlist = "{shown(result.form.path)}"',
            f"passes = {descent.passes}",
            f"converged = {str(descent.converged).lower()}",
            "changes = [" + ", ".join(
                f'{{ pass = {number}, position = "{position}", from = {old:g}, to = {new:g} }}'
                for number, position, old, new in descent.changes
            ) + "]",
            "",
            f"[{result.form.name}.length]",
        ]
        for position in result.positions:
            scores = ", ".join(f'"{length:g}" = {toml_number(score)}' for length, score in descent.scores[position].items())
            lines.append(f"{position} = {{ um = {descent.choice[position]:g}, scores = {{ {scores} }} }}")
        scores = ", ".join(f'"{length:g}" = {toml_number(score)}' for length, score in stack.scores.items())
        gains = ", ".join(f"{corner} = {toml_number(gain * 100)}" for corner, gain in stack.gains.items())
        lines += [
            "",
            f"[{result.form.name}.stack]",
            f"taken = {str(stack.taken).lower()}",
            f"rail_length_um = {stack.length:g}",
            f"scores = {{ {scores} }}",
            f"gain_pct = {{ {gains} }}",
        ]
    path.write_text("\n".join(lines) + "\n")


MEASURE_COLUMNS = [
    "cell", "netlist", "corner", "vdd", "null_pw", "null_pw_gmin_1e-15", "paths_pw", "hand_error_pct",
    "rise_delay_ps", "fall_delay_ps", "rise_energy_fj", "fall_energy_fj", "rise_window_ps", "fall_window_ps",
    "area_um2", "deck", "seconds",
]


def write_measure(path, command, measurements, areas):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header(command)}\n")
        table = csv.writer(handle)
        table.writerow(MEASURE_COLUMNS)
        for item in measurements:
            table.writerow([
                item.cell, item.label, item.corner, f"{item.vdd:g}", f"{item.leakage.power_pw:.6g}",
                f"{item.reference_pw:.6g}", f"{item.paths_pw:.6g}", f"{item.hand_error * 100:.3f}",
                f"{item.rise_delay_ps:.2f}", f"{item.fall_delay_ps:.2f}", f"{item.rise_energy_fj:.3f}",
                f"{item.fall_energy_fj:.3f}", f"{item.rise_window_ps:.1f}", f"{item.fall_window_ps:.1f}",
                f"{areas[item.label]:.4f}", shown(item.deck), f"{item.seconds:.1f}",
            ])


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def ratio(ours, theirs):
    return f"{ours / theirs:.2f}" if theirs else "-"


def figure(value, digits=4):
    return f"{value:.{digits}g}"


def write_report(path, context):
    """The report for the reader, from the figures of one run."""
    run = context
    lines = [f"<!-- {header(run.command)} -->", "# NULL leakage study", ""]
    corners = [corner.name for corner in run.corners]
    by_key = {(item.label, item.corner): item for item in run.measurements}
    labels = list(dict.fromkeys(item.label for item in run.measurements))

    def counterpart(label):
        cell = run.cells[run.cell_of[label]]
        return cell.kit if cell.kit in labels else None

    lines += [
        f"Every figure was measured by ngspice with `{run.models}` at the corners below, "
        f"with `.options {run.options}` from `{shown(run.config)}`. "
        f"The sweep tried L of {', '.join(f'{length:g}' for length in run.geometry.lengths)} um on every device that is off at NULL, "
        f"at W {run.width:g} um. "
        f"The plain {' and '.join(run.excluded)} are not swept, because {run.excluded_reason}. "
        "Every deck runs in the HSPICE compatibility mode of signoff's own runs (`ngbehavior=hsa`).",
        "",
        f"The run took {run.seconds:.0f} s of wall time in {run.pool.sessions} ngspice sessions "
        f"({run.pool.seconds:.0f} s of session time, at most {run.jobs} at once).",
        "",
    ]
    lines += table(["corner", "process", "temperature (C)", "VDD (V)"],
                   [[corner.name, corner.process, f"{corner.temperature:g}", f"{corner.vdd:g}"] for corner in run.corners])
    lines += ["", "A netlist whose name ends in `__chosen` is the extracted netlist with the swept lengths, "
                  "its diffusion areas estimated rather than extracted.", ""]
    lines += table(["netlist", "file"], [[label, f"`{shown(path)}`"] for label, path in run.netlists.items()])

    # Write the chosen lengths
    if run.sweeps:
        lines += ["", "## Chosen lengths", ""]
        lines += [
            "Each position was swept in turn with the others held. A length is scored by the geometric mean over "
            "the corners of its leakage against the current choice, and it is not taken if it leaks more than 0.5 % "
            "above the current choice at any corner. Scores within 0.5 % of the least count as a tie. A tie keeps "
            "the current L, so that a finished descent run again changes nothing, and otherwise goes to the "
            "shortest tied L. The stacked output pfet is taken only if it cuts the NULL leakage by "
            "at least 10 % at every corner.",
            "",
        ]
        for result in run.sweeps:
            descent = result.descent
            rows = []
            for position in result.positions:
                scores = " ".join(f"{length:g}: {score:.3f}" for length, score in descent.scores[position].items())
                rows.append([position, f"{descent.choice[position]:g}", scores])
            state = "converged" if descent.converged else "had not converged"
            moves = "; ".join(f"pass {number}: {position} {old:g} to {new:g} um" for number, position, old, new in descent.changes)
            moves = f" It made these changes, in order: {moves}." if moves else " It changed no length."
            lines += [f"### {result.form.name}", "", f"The descent {state} after {passes(descent.passes)}.{moves}", ""]
            lines += table(["position", "L (um)", "score by L at the last pass"], rows)
            stack = result.stack
            gains = ", ".join(f"{corner} {gain * 100:.1f} %" for corner, gain in stack.gains.items())
            verdict = "taken" if stack.taken else "not taken"
            lines += ["", f"Stacked output pfet: {verdict}. Its best rail-side L is {stack.length:g} um, "
                          f"which cuts the leakage by {gains}.", ""]

    # Write the NULL leakage beside the kit
    lines += ["", "## NULL leakage", ""]
    rows = []
    for label in labels:
        kit = counterpart(label)
        for corner in corners:
            item = by_key[label, corner]
            if kit:
                other = by_key[kit, corner].leakage.power_pw
                rows.append([label, corner, figure(item.leakage.power_pw), kit, figure(other), ratio(item.leakage.power_pw, other)])
            else:
                rows.append([label, corner, figure(item.leakage.power_pw), "-", "-", "-"])
    lines += table(["cell", "corner", "NULL (pW)", "kit cell", "kit NULL (pW)", "ratio"], rows)

    # Write the leakage by device
    lines += [
        "", "## Leakage by device", "",
        "The devices of the leakage paths are listed, because the on devices only carry the same currents to "
        "the rails. Channel is the drain current of each device. Body is the sum of its junction, GIDL, "
        "substrate and gate currents.", "",
    ]
    for label in labels:
        first = by_key[label, corners[0]]
        rows = []
        for device in [device for names, _ in first.paths for device in names]:
            row = [device]
            for corner in corners:
                values = by_key[label, corner].devices[device]
                body = sum(value for group, value in values.items() if group != "channel")
                row.append(f"{figure(values['channel'], 3)} / {figure(body, 3)}")
            rows.append(row)
        lines += [f"### {label}", ""] + table(["device"] + [f"{corner} channel / body (pA)" for corner in corners], rows) + [""]

    # Write the delays and energies
    lines += ["## Delay and energy", ""]
    lines += [
        f"Delays run from A at 50 % to X at 50 %, with a {run.ramp_ps:g} ps 20-80 % ramp on A and {run.load_ff:g} fF on X. "
        "Energy is drawn from VPWR and VPB from the start of the ramp until X is within 1 % of its rail, "
        "less the NULL leakage over that window.", "",
    ]
    rows = []
    for label in labels:
        kit = counterpart(label)
        for corner in corners:
            item = by_key[label, corner]
            row = [label, corner, f"{item.rise_delay_ps:.1f}", f"{item.fall_delay_ps:.1f}",
                   f"{item.rise_energy_fj:.2f}", f"{item.fall_energy_fj:.2f}"]
            if kit:
                other = by_key[kit, corner]
                row += [kit, ratio(item.rise_delay_ps, other.rise_delay_ps), ratio(item.fall_delay_ps, other.fall_delay_ps),
                        ratio(item.rise_energy_fj, other.rise_energy_fj), ratio(item.fall_energy_fj, other.fall_energy_fj)]
            else:
                row += ["-"] * 5
            rows.append(row)
    lines += table(["cell", "corner", "rise (ps)", "fall (ps)", "rise (fJ)", "fall (fJ)", "kit cell",
                    "rise delay ratio", "fall delay ratio", "rise energy ratio", "fall energy ratio"], rows)

    # Write the areas
    lines += ["", "## Area", "",
              "Areas are LEF SIZE. A chosen form with the stacked output pfet is charged one more site "
              f"({run.geometry.pitch:g} x {run.geometry.height:g} um), which is an estimate until it is drawn.", ""]
    rows = []
    for label in labels:
        kit = counterpart(label)
        area = run.areas[label]
        if kit:
            rows.append([label, f"{area:.3f}", kit, f"{run.areas[kit]:.3f}", ratio(area, run.areas[kit])])
        else:
            rows.append([label, f"{area:.3f}", "-", "-", "-"])
    lines += table(["cell", "area (um2)", "kit cell", "kit area (um2)", "ratio"], rows)

    # Write the gmin shift
    lines += ["", "## gmin shift", "",
              f"The NULL leakage of each netlist at gmin {run.gmin:g} is set beside the same point at gmin "
              f"{run.reference_gmin:g}, solved in the same session.", ""]
    rows = []
    for item in run.measurements:
        shift = (item.reference_pw / item.leakage.power_pw - 1) * 100
        rows.append([item.label, item.corner, figure(item.leakage.power_pw), figure(item.reference_pw), f"{shift:+.1f}"])
    lines += table(["cell", "corner", f"gmin {run.gmin:g} (pW)", f"gmin {run.reference_gmin:g} (pW)", "shift (%)"], rows)

    # Write the hand check
    lines += ["", "## Hand check", "",
              "Each leakage path (an off device, or off devices joined by floating nodes, from a held node to a rail) "
              "is solved alone with its extracted areas and the full supply across it. Their sum must be within "
              f"{run.hand_tolerance * 100:g} % of the cell's NULL leakage.", ""]
    rows = []
    for item in run.measurements:
        verdict = "pass" if item.hand_ok else "FAIL"
        rows.append([item.label, item.corner, len(item.paths), figure(item.paths_pw), figure(item.leakage.power_pw),
                     f"{item.hand_error * 100:+.2f}", verdict])
    lines += table(["cell", "corner", "paths", "sum of paths (pW)", "NULL (pW)", "difference (%)", "result"], rows)

    path.write_text("\n".join(lines) + "\n")
