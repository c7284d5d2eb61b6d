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

    return top


def main(argv=None):
    args = parser().parse_args(argv)

    if args.command == "block-sim":
        from otter_lint import blocksim
        return blocksim.main(Path(args.netlist), Path(args.out) / Path(args.netlist).stem)

    # Import the generator only when it is used
    from otter_lint.layout import build

    if args.command == "site-lef":
        build.write_site_lef(Path(args.out))
        return 0

    status = build.main(args)
    return 0 if status is None else status
