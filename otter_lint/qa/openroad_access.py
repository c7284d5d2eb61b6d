# OpenROAD pin access run

import argparse
import json
import os
from pathlib import Path

# Run this under `openroad -python`, whose openroad module is built in. It is
# loaded before the script, so otter_lint/qa/openroad.py beside it does not shadow it.
import openroad

TOP = "otter_access"

# Leave this many sites between cells, so that no cell's analysis sees its neighbour
GAP_SITES = 8

# Pin uses that are no signal
SUPPLIES = ("POWER", "GROUND")

# Routing layers, as in the routed block
SIGNAL_LAYERS = "met1-met5"

# Layers whose tracks place a point: x on the pin layer's, y on the landing layer's
PIN_LAYER, LANDING_LAYER = "li1", "met1"


class RunError(RuntimeError):
    pass


def arguments():
    parser = argparse.ArgumentParser(prog="openroad_access.py")
    parser.add_argument("--out", required=True, help="JSON file of the access points")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--site-lef", help="LEF of the sites, where the tech LEF does not hold them")
    parser.add_argument("--cells", nargs="+", help="macros to place (default: every macro of the cell LEF files)")
    parser.add_argument("lefs", nargs="+", help="cell LEF files; one instance of each macro placed")
    return parser.parse_args()


def report(text):
    print(f"openroad_access: {text}", flush=True)


def tcl(design, command):
    """Run one Tcl command; evalTclString returns an error as its result, so catch it here."""
    status = design.evalTclString(f"catch {{{command}}} otter_result")
    result = design.evalTclString("set otter_result")
    if status != "0":
        raise RunError(f"{command.split()[0]} failed: {result}")
    return result


def microns(value, dbu):
    return f"{value / dbu:.4f}"


def netlist(masters, path):
    """One instance of each master, each signal pin on a net of its own."""
    lines = [f"module {TOP} ();"]
    for master in masters:
        instance = instance_name(master)
        ports = [term.getName() for term in master.getMTerms() if term.getSigType() not in SUPPLIES]
        if ports:
            lines.append("  wire " + ", ".join(f"{instance}_{port}" for port in ports) + ";")
        connections = ", ".join(f".{port}({instance}_{port})" for port in ports)
        lines.append(f"  {master.getName()} {instance} ({connections});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")


def instance_name(master):
    return master.getName().split("__")[-1]


def floorplan(design, masters, dbu):
    """Rows under every cell side by side, with the die and core on the track grid origin."""
    sites = sorted({master.getSite().getName(): master.getSite() for master in masters}.values(),
                   key=lambda site: (site.getHeight(), site.getName()))
    base = sites[0]
    step, row = base.getWidth(), base.getHeight()
    rows = -(-max(master.getHeight() for master in masters) // row)
    width = sum(master.getWidth() for master in masters) + GAP_SITES * step * (len(masters) - 1)

    # Start the core a whole number of rows and sites from the die origin, where make_tracks starts
    left, bottom = 2 * step, row
    right, top = left + width, bottom + rows * row
    die = " ".join(microns(value, dbu) for value in (0, 0, right + left, top + bottom))
    core = " ".join(microns(value, dbu) for value in (left, bottom, right, top))
    command = f"initialize_floorplan -die_area {{{die}}} -core_area {{{core}}} -site {base.getName()}"
    if len(sites) > 1:
        command += " -additional_sites {" + " ".join(site.getName() for site in sites[1:]) + "}"
    tcl(design, command)
    tcl(design, "make_tracks")
    return left, bottom


def place(block, masters, left, bottom):
    """Each cell R0 on the bottom row of its site, left to right, fixed."""
    x = left
    for master in masters:
        site = master.getSite().getName()
        rows = [row for row in block.getRows()
                if row.getSite().getName() == site and row.getOrient() == "R0" and row.getOrigin()[1] == bottom]
        if not rows:
            raise RunError(f"no R0 row of site {site} at the core bottom for {master.getName()}")
        instance = block.findInst(instance_name(master))
        instance.setOrient("R0")
        instance.setLocation(x, bottom)
        instance.setPlacementStatus("FIRM")
        x += master.getWidth() + GAP_SITES * master.getSite().getWidth()


def tracks(block, name):
    """x and y of a layer's track grid, which make_tracks must have made."""
    layer = block.getDataBase().getTech().findLayer(name)
    grid = None if layer is None else block.findTrackGrid(layer)
    if grid is None:
        raise RunError(f"no track grid on {name}")
    return sorted(grid.getGridX()), sorted(grid.getGridY())


def position(value, grid):
    """'on' a track, 'half' way between two, or 'off' both."""
    if value in grid:
        return "on"
    if any(2 * value == a + b for a, b in zip(grid, grid[1:])):
        return "half"
    return "off"


def main():
    args = arguments()
    out = Path(args.out)
    tech = openroad.Tech()
    design = openroad.Design(tech)

    # Read the technology, the sites and the cells
    tcl(design, f"read_lef {args.tech_lef}")
    if args.site_lef:
        tcl(design, f"read_lef {args.site_lef}")
    for lef in args.lefs:
        tcl(design, f"read_lef {lef}")
    db = openroad.get_db()
    masters = sorted((master for library in db.getLibs() for master in library.getMasters()),
                     key=lambda master: master.getName())
    if args.cells:
        missing = sorted(set(args.cells) - {master.getName() for master in masters})
        if missing:
            raise RunError(f"the LEF files hold no MACRO {' '.join(missing)}")
        masters = [master for master in masters if master.getName() in args.cells]
    if not masters:
        raise RunError("the LEF files hold no MACRO")
    report(f"read {len(masters)} cells: {' '.join(master.getName() for master in masters)}")

    # Link the netlist of one instance each
    verilog = out.with_name(f"{TOP}.v")
    netlist(masters, verilog)
    tcl(design, f"read_verilog {verilog}")
    tcl(design, f"link_design {TOP}")
    block = openroad.get_db_block()
    dbu = block.getDbUnitsPerMicron()

    # Place the cells on legal rows
    left, bottom = floorplan(design, masters, dbu)
    place(block, masters, left, bottom)
    tcl(design, "check_placement -verbose")
    report(f"placed {len(masters)} cells on {len(block.getRows())} rows, "
           f"die {block.getDieArea().dx() / dbu:g} x {block.getDieArea().dy() / dbu:g} um")

    # Find every access point of every signal pin
    tcl(design, f"set_routing_layers -signal {SIGNAL_LAYERS}")
    tcl(design, "pin_access -verbose 1")

    # Read the points back; odb keeps them in the master's coordinates
    columns, _ = tracks(block, PIN_LAYER)
    _, rows = tracks(block, LANDING_LAYER)
    cells = {}
    for master in masters:
        instance = block.findInst(instance_name(master))
        pins = {term.getName(): [] for term in master.getMTerms() if term.getSigType() not in SUPPLIES}
        cells[master.getName()] = {"instance": instance.getName(), "origin": list(instance.getLocation()),
                                   "orient": instance.getOrient(), "pins": pins}
    count = 0
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None:
            continue
        term = pin.getMTerm()
        cell = cells.get(term.getMaster().getName())
        if cell is None or term.getName() not in cell["pins"]:
            continue
        x, y = point.getPoint()
        placed_x, placed_y = x + cell["origin"][0], y + cell["origin"][1]
        cell["pins"][term.getName()].append({
            "x": round(x * 1000 / dbu), "y": round(y * 1000 / dbu), "layer": point.getLayer().getName(),
            "x_track": position(placed_x, columns), "y_track": position(placed_y, rows)})
        count += 1

    # Write the file whole or not at all
    result = {"tool": f"OpenROAD {openroad.openroad_version()}", "threads": openroad.thread_count(),
              "units": "nm", "cells": cells}
    partial = out.with_name(out.name + ".partial")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    os.replace(partial, out)
    pins = sum(len(cell["pins"]) for cell in cells.values())
    report(f"wrote {count} access points of {pins} signal pins to {out}")


if __name__ == "__main__":
    main()
