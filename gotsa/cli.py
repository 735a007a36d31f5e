"""The gotsa command."""

import argparse
import sys

from gotsa.kit import KIT, KitError

CELLS = ("csa_input", "csa_feedback")


def layout(args):
    from gotsa.layout.feedback import csa_feedback
    from gotsa.layout.input import csa_input

    generators = {"csa_input": csa_input, "csa_feedback": csa_feedback}
    for name in args.cell or CELLS:
        path = generators[name](kit_name=args.kit).write(f"{args.out}/{name}.gds")
        print(f"layout: wrote {path}")
    return 0


def tables(args):
    from gotsa import gmid, tables as lookup

    if args.action == "lookup":
        return lookup.main(args)
    return gmid.main(args)


def add_tables(commands):
    from gotsa import gmid

    sweep = commands.add_parser("tables", help="sweep the gm/ID tables, or look a point up in them")
    sweep.add_argument("--out", default=str(gmid.FOLDER), help="folder of the tables")
    sweep.add_argument("--device", action="append", help="one device (repeatable); default both")
    sweep.add_argument("--corner", action="append", help="one corner of the specification (repeatable); default all")
    sweep.add_argument("--jobs", type=int, help="ngspice runs at once; default one per core")
    sweep.add_argument("--check", action="store_true", help="sweep the CI subset again and compare it with --out")
    sweep.add_argument("--kit", default=KIT)
    sweep.set_defaults(run=tables, action=None)

    actions = sweep.add_subparsers(dest="action")
    point = actions.add_parser("lookup", help="interpolate a table at one bias")
    point.add_argument("--device", required=True)
    point.add_argument("--corner", required=True)
    point.add_argument("--l", required=True, help="gate length, such as 1u")
    point.add_argument("--vds", type=float, required=True)
    point.add_argument("--vsb", type=float, default=0.0)
    given = point.add_mutually_exclusive_group(required=True)
    given.add_argument("--vgs", type=float)
    given.add_argument("--gm-id", type=float)
    given.add_argument("--id-per-um", type=float)
    point.add_argument("--folder", default=str(gmid.FOLDER), help="folder of the tables")
    point.add_argument("--kit", default=KIT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gotsa")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="write the GDS of the cells")
    drawn.add_argument("--cell", action="append", choices=CELLS)
    drawn.add_argument("--out", default="build/gds")
    drawn.add_argument("--kit", default=KIT)
    drawn.set_defaults(run=layout)

    add_tables(commands)
    commands.add_parser("rules", help="own layout checks: guard ring and LU.b", add_help=False)

    # gotsa rules keeps its own options
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["rules"]:
        from gotsa import rules

        return rules.main(argv[1:])

    args = parser.parse_args(argv)
    from gotsa.gmid import SweepError
    from gotsa.ngspice import SimulationError
    from gotsa.tables import TableError

    try:
        return args.run(args)
    except (KitError, SweepError, SimulationError, TableError) as error:
        print(f"gotsa {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
