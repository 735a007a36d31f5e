"""Supply power of the schematic at every power crossing, against the specification's limit."""

import math
import tomllib
from pathlib import Path

from gotsa import bench, corners, kit, ngspice

FIGURE = "power_uw"


class PowerError(RuntimeError):
    """The power limit can't be read, or no crossing gave a power."""


def limit(path=kit.LIMITS):
    """The most power the specification allows, in uW: max of its [[spec]] row named power."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PowerError(f"can't read the power limit from {path}: {error}") from None

    specs = table.get("spec", [])
    if not isinstance(specs, list):
        raise PowerError(f"{path}: spec is not a list of [[spec]] rows")
    rows = [row for row in specs if isinstance(row, dict) and row.get("name") == "power"]
    if len(rows) != 1:
        raise PowerError(f"{path} has {len(rows)} [[spec]] rows named power, not one")
    row = rows[0]
    value = row.get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PowerError(f"{path}: the power row's max is {value!r}, not a positive number")
    if row.get("unit") != "uW":
        raise PowerError(f"{path}: the power row's unit is {row.get('unit')!r}, not uW")
    return float(value)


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
