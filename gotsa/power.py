"""Supply power of the schematic at every power crossing, against the specification's limit."""

import math
from pathlib import Path

from gotsa import bench, corners, kit, ngspice

FIGURE = "power_uw"


class PowerError(RuntimeError):
    """The power limit can't be read, or no crossing gave a power."""


def limit(path=kit.LIMITS):
    """The most power the specification allows, in uW: max of its [[spec]] row named power."""
    try:
        return kit.spec_max("power", "uW", path)
    except kit.KitError as error:
        raise PowerError(str(error)) from None


def figures(corner, folder):
    """Each figure of the supply bench at a corner, with all its printed values."""
    return bench.deck_figures("supply", corner, folder, may_fail=())


def reading(found, folder):
    """The one power_uw among a run's figures."""
    values = found.get(FIGURE, [])
    if len(values) != 1:
        raise ngspice.SimulationError(f"{folder}: the supply bench printed {len(values)} values of {FIGURE}, not one")
    value = values[0]
    if not math.isfinite(value) or value <= 0:
        raise ngspice.SimulationError(f"{folder}: {FIGURE} = {value:g} is not a power")
    return value


def measure(corner, out):
    """power_uw of the supply bench at a corner, run in out/NAME."""
    folder = Path(out) / corner.name
    return reading(figures(corner, folder), folder)


def worst(values):
    """The name and power of the greatest of name -> uW; the first of equals."""
    if not values:
        raise PowerError("no crossing gave a power")
    name = max(values, key=values.get)
    return name, values[name]


def reached(values, ceiling):
    """Names whose power reaches the limit, in order."""
    return [name for name, value in values.items() if value >= ceiling]


def report(results, ceiling):
    """Print each crossing's power, the worst and any miss, from name -> (uW, None) or (None, error);
    1 when a run failed or a power reaches the limit."""
    values = {}
    failed = []
    for name, (value, error) in results.items():
        if error is None:
            values[name] = value
            print(f"power {name}: power_uw = {value:.6g}")
        else:
            failed.append(name)
            print(f"power {name}: failed: {error}")

    if failed:
        print(f"power worst: unknown, {len(failed)} of {len(results)} crossings gave no power")
    else:
        name, value = worst(values)
        print(f"power worst: {name} {value:.6g} uW")
    over = reached(values, ceiling)
    if over:
        print(f"power: {', '.join(over)} reach the limit of {ceiling:g} uW")
    return 1 if failed or over else 0


def main(args):
    """gotsa crossings power: the supply bench at every power crossing, each in its own folder."""
    ceiling = limit(args.limits)
    out = Path(args.out)

    def task(corner):
        def run():
            try:
                return measure(corner, out), None
            except (ngspice.SimulationError, kit.KitError, OSError) as error:
                return None, str(error)
        return run

    results = ngspice.run_all([task(corner) for corner in corners.POWER], args.jobs)
    return report(dict(zip((corner.name for corner in corners.POWER), results)), ceiling)
