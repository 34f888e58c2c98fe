"""Command line"""

import argparse
import sys

from axmel import InputError, cells


def build(args):
    from axmel import build as builder

    if args.target == "block":
        from axmel import block

        return block.build()
    names = list(cells.GENERATORS) if args.target == "core" else [cells.known(args.target)]
    builder.build_cells(names)


def check(args):
    from axmel import check as checker

    if args.kind == "wide":
        from axmel import widemetal

        return widemetal.report(args.targets)
    if len(args.targets) != 1:
        raise InputError(f"check {args.kind} takes one {'GDS file' if args.kind == 'drc' else 'cell'}")
    if args.kind == "drc":
        return checker.drc(args.targets[0])
    return checker.lvs(cells.known(args.targets[0]))


def margins(args):
    from axmel import margins as bench

    return bench.main(args.cells, args.corner, args.jobs, args.swing)


def rate(args):
    from axmel import rate as bench

    return bench.main(args.schematic, args.corner, args.jobs)


def bias(args):
    from axmel import bias as bench

    return bench.main(args.bench, args.schematic, args.corner)


def lib(args):
    from axmel import characterise

    return characterise.main(args.cells, args.corner, args.jobs, args.out)


def sim(args):
    from axmel import sim as runner

    return runner.main(args.cell, args.corner, args.schematic)


def not_built(args):
    from axmel import sim as runner

    runner.not_built(args.command)


def specify(args):
    from axmel import specify as writer

    return writer.main(cells=args.cells or writer.CELLS)


def parser():
    top = argparse.ArgumentParser(prog="axmel", description="MCML cells for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("build", help="draw cells: 'core' for every cell, build/core.gds and LEF; "
                              "'block' for those and the routed mcml_block")
    one.add_argument("target", help="core, block, or one cell's name")
    one.set_defaults(run=build)
    one = commands.add_parser("check", help="signoff's drc or lvs on some cells, or the wide-metal spacing check")
    one.add_argument("kind", choices=["drc", "lvs", "wide"])
    one.add_argument("targets", nargs="+", metavar="target",
                     help="drc: one GDS file such as build/core.gds; lvs: one cell's name; wide: GDS files")
    one.set_defaults(run=check)
    one = commands.add_parser("margins", help="DC operating margins of the cells with clock switches, "
                              "on their schematics")
    one.add_argument("cells", nargs="*", metavar="cell", help="cells to bench; every cell with a CK port if none")
    one.add_argument("--corner", action="append", help="typ, slow or fast; repeat for more (default: all three)")
    one.add_argument("-j", "--jobs", type=int, help="ngspice runs at a time (default: the CPU count)")
    one.add_argument("--swing", type=float, metavar="SHARE",
                     help="a study run with a mirror in place of cml_bias: at each corner the swing is SHARE x VDD "
                     "(0.3333 for VDD / 3), every input's low level is VDD - swing and the mirror's reference is "
                     "swing / R_load, with R_load the load resistor of mcml_latch as the kit models it there. "
                     "Verdicts and exit status keep the 50 mV saturation and 100 mV off limits (default: cml_bias "
                     "sets VBN, and inputs swing from its VRB to VDD)")
    one.set_defaults(run=margins)
    one = commands.add_parser("rate", help="top clock of a divide-by-two for mcml_msff, each latch kind and the "
                              "kit's flip-flop, on the schematics or under signoff")
    one.add_argument("--schematic", action="store_true", help="run on the CDL schematics in cells/")
    one.add_argument("--corner", action="append", help="with --schematic: typ, slow or fast; repeat for more "
                     "(default: all three)")
    one.add_argument("-j", "--jobs", type=int, help="searches at a time, one ngspice run each (default: 4)")
    one.set_defaults(run=rate)
    one = commands.add_parser("bias", help="a bench of cml_bias: dc (swing of mcml_array), startup (VBN after a VDD "
                              "ramp) or loop (phase margin), on the schematics or under signoff")
    one.add_argument("bench", choices=["dc", "startup", "loop"])
    one.add_argument("--schematic", action="store_true", help="run on the CDL schematics in cells/")
    one.add_argument("--corner", action="append", help="with --schematic: typ, slow or fast; repeat for more "
                     "(default: all three)")
    one.set_defaults(run=bias)
    one = commands.add_parser("lib", help="characterise the latches and the flip-flop on the netlists of "
                              "`signoff extract`, and write Liberty for each corner")
    one.add_argument("cells", nargs="*", metavar="cell", help="cells to characterise (default: all four)")
    one.add_argument("--corner", action="append", help="typ, slow or fast; repeat for more (default: all three)")
    one.add_argument("-j", "--jobs", type=int, help="ngspice sessions at a time (default: the CPUs this process "
                     "may run on)")
    one.add_argument("--out", default="build/lib", help="folder of the Liberty files (default: build/lib)")
    one.set_defaults(run=lib)
    one = commands.add_parser("specify", help="write the specify blocks of the cells' Verilog from "
                              "the typical Liberty in lib/")
    one.add_argument("cells", nargs="*", metavar="cell", help="cells to update (default: all four)")
    one.set_defaults(run=specify)
    one = commands.add_parser("sim", help="the cell's benches of signoff/mcml.toml on its extracted netlist, "
                              "through `signoff sim`, into build/sim/CELL")
    one.add_argument("cell", help="a cell that a [[bench]] of signoff/mcml.toml holds")
    one.add_argument("--corner", action="append", help="typ, slow or fast; repeat for more (default: the "
                     "bench's own)")
    one.add_argument("--schematic", action="store_true", help="run on the schematics instead")
    one.set_defaults(run=sim)
    for name, text in (("mc", "Monte Carlo of a cell on the kit's mismatch sections (not built yet)"),
                       ("chip", "the prbs7_loop chip (not built yet)"),
                       ("sheet", "a cell's datasheet (not built yet)")):
        one = commands.add_parser(name, help=text)
        one.add_argument("words", nargs=argparse.REMAINDER, help=argparse.SUPPRESS)
        one.set_defaults(run=not_built)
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
