"""axmel command line"""

import argparse
import sys

from axmel import InputError, cells


def build(args):
    from axmel import build as builder

    names = list(cells.GENERATORS) if args.target == "core" else [cells.known(args.target)]
    builder.build_cells(names)


def check(args):
    from axmel import check as checker

    if args.kind == "drc":
        return checker.drc(args.target)
    return checker.lvs(cells.known(args.target))


def parser():
    top = argparse.ArgumentParser(prog="axmel", description="MCML cells for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("build", help="draw cells: 'core' for every cell, build/core.gds and LEF")
    one.add_argument("target", help="core, or one cell's name")
    one.set_defaults(run=build)
    one = commands.add_parser("check", help="run signoff's drc or lvs on the library and print the cells' items")
    one.add_argument("kind", choices=["drc", "lvs"])
    one.add_argument("target", help="drc: a GDS file such as build/core.gds; lvs: a cell's name")
    one.set_defaults(run=check)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except (InputError, ValueError, OSError) as error:
        print(f"axmel: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
