# Command line

import argparse
from pathlib import Path


def parser():
    top = argparse.ArgumentParser(prog="otter-lint", description="Build and check SKY130 standard-cell libraries.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    layout = commands.add_parser("layout", help="write GDS and LEF for cells of the library")
    layout.add_argument("cells", nargs="*", default=[], help="cells to build (default: every cell)")
    layout.add_argument("--library", default="library", help="library folder (default: %(default)s)")
    layout.add_argument("--out", default="build", help="output folder (default: %(default)s)")

    site = commands.add_parser("site-lef", help="write the LEF of the sites otter7t and otter7t2")
    site.add_argument("--out", default="build/lef/otter_ncl_sites.lef", help="LEF file (default: %(default)s)")

    block = commands.add_parser("block-sim", help="simulate a block netlist against its testbench")
    block.add_argument("netlist", help="netlist of the block, fa.v or the routed netlist")
    block.add_argument("--out", default="build/block-sim", help="folder for the runs, one per netlist (default: %(default)s)")

    study = commands.add_parser("study-leakage", help="sweep device lengths by NULL leakage and measure the cells")
    study.add_argument("cells", nargs="*", default=[], help="cells to study (default: otter_ncl__th22_1, th23_1, th34w2_1)")
    study.add_argument("--netlist", action="append", metavar="CELL=PATH", help="extracted netlist of a cell (default: build/extracted/CELL.spice)")
    study.add_argument("--schematic", action="append", metavar="CELL=PATH", help="schematic that names the devices of that netlist")
    study.add_argument("--lef", action="append", metavar="CELL=PATH", help="LEF that gives the area of that netlist")
    study.add_argument("--jobs", type=int, default=3, help="ngspice sessions at once (default: %(default)s)")
    study.add_argument("--out", default="build/study/leakage", help="output folder (default: %(default)s)")

    characterise = commands.add_parser("characterise", help="simulate the extracted cells and write their Liberty, one file a corner")
    characterise.add_argument("cells", nargs="*", default=[], help="cells to characterise (default: every cell of the configuration)")
    characterise.add_argument("--config", default="signoff/otter_ncl.toml", help="signoff configuration whose cells, corners and gmin are used, and whose name the Liberty takes (default: %(default)s)")
    characterise.add_argument("--corner", action="append", help="corner of the table, such as tt_025C_1v80 (default: the sign-off corners)")
    characterise.add_argument("--grid", default=None, metavar="SLEWSxLOADS", help="a smaller grid spread over the default one, such as 3x3")
    characterise.add_argument("--jobs", type=int, default=4, help="ngspice sessions at once (default: %(default)s)")
    characterise.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract (default: %(default)s)")
    characterise.add_argument("--lef", default="build/lef", help="folder of CELL.lef, or one LEF of every cell such as the kit's, for the areas (default: %(default)s)")
    characterise.add_argument("--out", default="build/characterise", help="folder for the sessions (default: %(default)s)")
    characterise.add_argument("--lib", default="build/lib", help="folder for the Liberty files (default: %(default)s)")
    characterise.add_argument("--from-models", action="store_true", help="write the Liberty again from the model.json that each session left in --out, with no simulation")

    check = commands.add_parser("check", help="run otter-lint's QA checks on a library")
    check.add_argument("checks", nargs="*", default=[], metavar="CHECK", help="grid, wells, pin_access (default: all)")
    qa_options(check)

    access = commands.add_parser("openroad-access", help="compare the pin access check with OpenROAD's pin access, pin by pin")
    qa_options(access)
    access.add_argument("--cells", nargs="+", help="cells to compare (default: every cell of the library)")

    kit_study = commands.add_parser("study", help="run every QA check on a kit library, and signoff's drawn checks on some of its cells")
    qa_options(kit_study, "sky130_fd_sc_hd")
    kit_study.add_argument("--config", default="signoff/hd.toml", help="signoff configuration of the kit cells (default: %(default)s)")
    kit_study.add_argument("--report", default="build/study/hd/hd_findings.md", help="report to write (default: %(default)s)")

    return top


def qa_options(command, library="otter_ncl"):
    command.add_argument("--library", default=library, help="otter_ncl, or a library of the kit such as sky130_fd_sc_hd (default: %(default)s)")
    command.add_argument("--kit", default=None, help="kit under $PDK_ROOT (default: the template's, sky130A)")
    command.add_argument("--build", default="build", help="folder of the built otter_ncl files (default: %(default)s)")
    command.add_argument("--tap", default=None, help="tap cell (default: the template's, or the kit's tapvpwrvgnd_1)")


def main(argv=None):
    args = parser().parse_args(argv)

    if args.command == "block-sim":
        from otter_lint import blocksim
        return blocksim.main(Path(args.netlist), Path(args.out) / Path(args.netlist).stem)

    if args.command == "study-leakage":
        from otter_lint.study import run
        return run.main(args, None if argv is None else list(argv)[1:])

    if args.command == "characterise":
        from otter_lint.characterise import run
        return run.main(args)

    if args.command == "check":
        from otter_lint.qa import command
        return command.main(args)

    if args.command == "openroad-access":
        from otter_lint.qa import openroad
        return openroad.main(args)

    if args.command == "study":
        from otter_lint.qa import study
        return study.main(args)

    # Import the generator only when it is used
    from otter_lint.layout import build

    if args.command == "site-lef":
        build.write_site_lef(Path(args.out))
        return 0

    status = build.main(args)
    return 0 if status is None else status
