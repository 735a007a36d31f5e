"""The gotsa command."""

import argparse
import sys

from gotsa.kit import KIT, LIMITS, KitError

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
    from gotsa import table_format

    sweep = commands.add_parser("tables", help="sweep the gm/ID tables, or look a point up in them")
    sweep.add_argument("--out", default=str(table_format.FOLDER), help="folder of the tables")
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
    point.add_argument("--finger-width", default="10u", help="width of each finger, one of the tables' widths")
    point.add_argument("--fingers", type=int, default=1, help="number of fingers of the device")
    point.add_argument("--vds", type=float, required=True)
    point.add_argument("--vsb", type=float, default=0.0)
    given = point.add_mutually_exclusive_group(required=True)
    given.add_argument("--vgs", type=float)
    given.add_argument("--gm-id", type=float)
    given.add_argument("--id-per-um", type=float)
    point.add_argument("--folder", default=str(table_format.FOLDER), help="folder of the tables")
    point.add_argument("--kit", default=KIT)


def enc(args):
    if args.sized:
        from gotsa import channel_noise

        return channel_noise.main(args)
    from gotsa import enc as model

    return model.main(args)


def add_enc(commands):
    from gotsa import table_format

    noise = commands.add_parser("enc", help="ENC of each noise term; picks M1 when its sizes are not given")
    noise.add_argument("--cdet", default="1p", help="detector capacitance, such as 1p")
    noise.add_argument("--tp", default="1u", help="peaking time of the CR-RC")
    noise.add_argument("--ileak", default="100p", help="detector leakage")
    noise.add_argument("--cf", default="200f", help="feedback capacitance")
    noise.add_argument("--rf", help="small-signal resistance of Mf; left out when not given")
    noise.add_argument("--temp", type=float, help="temperature in degC, which picks the corner of that temperature")
    noise.add_argument("--corner", help="corner of the specification; default tt")
    noise.add_argument("--w", help="width of M1, such as 200u")
    noise.add_argument("--l", help="length of M1, such as 1u")
    noise.add_argument("--id", help="drain current of M1, such as 16u")
    noise.add_argument("--current", default="16u", help="current budget of M1 for the optimiser")
    noise.add_argument("--cin-extra", default="0", help="wiring and Mf at in, beside Cdet, Cf and M1")
    noise.add_argument("--c1", default="1.8p")
    noise.add_argument("--c2", default="1p")
    noise.add_argument("--c3", default="2p")
    noise.add_argument("--cload", default="0", help="load at shout")
    noise.add_argument("--folder", default=str(table_format.FOLDER), help="folder of the gm/ID tables")
    noise.add_argument("--kit", default=KIT)
    noise.add_argument("--sized", action="store_true",
                       help="the channel of cells/sizes.toml at its specification, as gotsa size predicts it, with "
                            "a .noise of csa_bias for the noise of its lines; the options of the front are not used")
    noise.add_argument("--out", default="build/enc/bias_noise", help="folder of the .noise of csa_bias, with --sized")
    noise.set_defaults(run=enc)


def size(args):
    from gotsa import sizer

    return sizer.main(args)


def netlists(args):
    from gotsa import netlist

    return netlist.main(args)


def loop(args):
    from gotsa import loop as model

    return model.main(args)


def crossing(args):
    from gotsa import bench

    return bench.crossing_main(args)


def crossings(args):
    from gotsa import power

    return power.main(args)


def bench_times(args):
    from gotsa import bench

    return bench.times_main(args)


def agree(args):
    from gotsa import agree as check

    return check.main(args)


def add_design(commands):
    from gotsa import corners, netlist, table_format

    sizing = commands.add_parser("size", help="size the channel, write cells/sizes.toml, the netlists and "
                                              "build/predicted.json")
    sizing.add_argument("--folder", default=str(table_format.FOLDER), help="folder of the gm/ID tables")
    sizing.add_argument("--kit", default=KIT)
    sizing.set_defaults(run=size)

    written = commands.add_parser("netlist", help="write the netlists in cells/ from cells/sizes.toml")
    written.add_argument("--cell", action="append", choices=list(netlist.CELLS))
    written.set_defaults(run=netlists)

    model = commands.add_parser("loop", help="phase margin, crossing and poles of the loop from loop.py")
    model.add_argument("--cdet", default="1p", help="detector capacitance, such as 0.2p")
    model.add_argument("--corner", default="tt")
    model.add_argument("--folder", default=str(table_format.FOLDER), help="folder of the gm/ID tables")
    model.add_argument("--kit", default=KIT)
    model.set_defaults(run=loop)

    crossed = commands.add_parser("crossing", help="one bench of benches/ at a crossing outside the locked corners")
    crossed.add_argument("bench", help="the deck's name in benches/, such as charge")
    crossed.add_argument("case", choices=[c.name for c in corners.CROSSINGS], help="the crossing")
    crossed.add_argument("--out", default="build/crossings", help="folder of the run")
    crossed.set_defaults(run=crossing)

    swept = commands.add_parser("crossings", help="the supply bench at every power crossing at 3.3 V, against the "
                                                  "specification's power limit")
    swept.add_argument("check", choices=["power"], help="what to run at every crossing")
    swept.add_argument("--out", default="build/crossings/power", help="folder of the runs, one folder each")
    swept.add_argument("--limits", default=str(LIMITS), help="the specification, for its power limit")
    swept.add_argument("--jobs", type=int, help="ngspice runs at once; default one per core")
    swept.set_defaults(run=crossings)

    timed = commands.add_parser("bench-times", help="the time of each bench of the last signoff run")
    timed.add_argument("--folder", default="build/signoff/csa/spec", help="the run's spec folder")
    timed.set_defaults(run=bench_times)

    held = commands.add_parser("agree", help="the model's predictions against the last signoff run, each within "
                                             "its bound")
    held.add_argument("--predicted", default="build/predicted.json", help="the sizer's predictions")
    # --run keeps its value in args.folder, since args.run holds the command
    held.add_argument("--run", dest="folder", default="build/signoff/csa", help="the signoff run's folder")
    held.add_argument("--pending", default="signoff/pending", help="the list of known misses")
    held.add_argument("--limits", default="signoff/csa.limits.toml", help="the specification, for its samples")
    held.set_defaults(run=agree)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gotsa")
    commands = parser.add_subparsers(dest="command", required=True)

    drawn = commands.add_parser("layout", help="write the GDS of the cells")
    drawn.add_argument("--cell", action="append", choices=CELLS)
    drawn.add_argument("--out", default="build/gds")
    drawn.add_argument("--kit", default=KIT)
    drawn.set_defaults(run=layout)

    add_tables(commands)
    add_enc(commands)
    add_design(commands)
    commands.add_parser("rules", help="own layout checks: guard ring and LU.b", add_help=False)

    # gotsa rules keeps its own options
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["rules"]:
        from gotsa import rules

        return rules.main(argv[1:])

    args = parser.parse_args(argv)
    from gotsa.agree import AgreeError
    from gotsa.enc import EncError
    from gotsa.gmid import SweepError
    from gotsa.loop import LoopError
    from gotsa.netlist import NetlistError
    from gotsa.ngspice import SimulationError
    from gotsa.operating import OperatingError
    from gotsa.power import PowerError
    from gotsa.sizer import SizerError
    from gotsa.sizes import SizesError
    from gotsa.table_format import TableError

    try:
        return args.run(args)
    except (AgreeError, EncError, KitError, LoopError, NetlistError, OperatingError, PowerError, SimulationError,
            SizerError, SizesError, SweepError, TableError) as error:
        print(f"gotsa {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
