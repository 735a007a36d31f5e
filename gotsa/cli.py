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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gotsa")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="write the GDS of the cells")
    drawn.add_argument("--cell", action="append", choices=CELLS)
    drawn.add_argument("--out", default="build/gds")
    drawn.add_argument("--kit", default=KIT)
    drawn.set_defaults(run=layout)

    commands.add_parser("rules", help="own layout checks: guard ring and LU.b", add_help=False)

    # gotsa rules keeps its own options
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["rules"]:
        from gotsa import rules

        return rules.main(argv[1:])

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except KitError as error:
        print(f"gotsa {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
