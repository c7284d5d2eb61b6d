# Block GDS stream

import glob
import os
import sys

import klayout.db as kdb

OUT = "build/block/fa"
TOP = "fa"


def cells_of(lefs):
    """Macro names of the cells' LEF files."""
    names = set()
    for path in lefs:
        for line in open(path):
            if line.startswith("MACRO "):
                names.add(line.split()[1])
    return names


def components(def_path):
    """Master names of the DEF's COMPONENTS."""
    names, inside = set(), False
    for line in open(def_path):
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            inside = False
        elif inside and words[:1] == ["-"] and len(words) >= 3:
            names.add(words[2])
    return names


def main():
    tech_lef = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    lefs = [tech_lef, "build/lef/otter_ncl_sites.lef"] + sorted(glob.glob("build/lef/otter_ncl__*.lef"))
    def_path = f"{OUT}/7_final.def"
    for path in lefs + [def_path, "block/fa/layers.map"]:
        if not os.path.exists(path):
            print(f"stream: FAILED: {path} is missing", file=sys.stderr)
            return 1

    # Require a LEF for every placed cell
    masters = components(def_path)
    if not masters:
        print(f"stream: FAILED: {def_path} places no cell", file=sys.stderr)
        return 1
    if unknown := masters - cells_of(lefs):
        print(f"stream: FAILED: no LEF under build/lef for {', '.join(sorted(unknown))}", file=sys.stderr)
        return 1

    # Read the DEF with the cells' LEF abstracts
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.map_file = os.path.abspath("block/fa/layers.map")
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    layout = kdb.Layout()
    layout.read(def_path, options)
    print(f"stream: read {def_path}", flush=True)

    # Swap each abstract for the cell's own GDS
    top = layout.cell(TOP)
    if top is None:
        print(f"stream: FAILED: no cell {TOP} in {def_path}", file=sys.stderr)
        return 1
    for name in sorted(masters):
        gds = f"build/gds/{name}.gds"
        if not os.path.exists(gds):
            print(f"stream: FAILED: {name} has no GDS at {gds}", file=sys.stderr)
            return 1
        layout.cell(name).clear()
        cells = kdb.Layout()
        cells.read(gds)
        source = cells.cell(name)
        if source is None:
            print(f"stream: FAILED: {gds} holds no cell {name}", file=sys.stderr)
            return 1
        layout.cell(name).copy_tree(source)
        print(f"stream: {name} from {gds}", flush=True)

    # Drop cells that nothing places, such as via cells the DEF did not use
    for cell in list(layout.top_cells()):
        if cell.name != TOP:
            cell.prune_cell()

    layout.write(f"{OUT}/7_final.gds")
    print(f"stream: wrote {OUT}/7_final.gds with {len(masters)} cell masters", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
