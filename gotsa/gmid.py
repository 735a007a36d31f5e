"""gm/ID tables of the thick-oxide MOS devices, swept with ngspice."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotsa import kit, ngspice
from gotsa.table_format import (DEVICES, FINGER_WIDTHS, FOLDER, LENGTHS, VALUES, VDS, VGS_STEP, VSB,
                                curves, read_table, table_file, vgs_points, vgs_top, write_table)

# Subset that CI sweeps again: one L and one finger width at each corner
CHECK_SUBSET = {"tt": (1.0, 10.0), "ss_hot": (5.0, 2.0), "ff_cold": (0.6, 10.0)}
CHECK_TOLERANCE = 1e-3

# PSP operating-point values read after each sweep, from the one-finger device and, for the capacitances,
# from the two- and three-finger devices
OPERATING_POINT = ("ide", "gm", "gds", "vth", "vdss", "sid", "sfl")
CAPACITANCES = ("cgg", "cgs", "cgd", "cgsol", "cgdol", "lp_cgbov")
JUNCTIONS = ("cjd", "cjs")

RUNS = Path("build/tables")


class SweepError(RuntimeError):
    """A sweep that could not be run or read."""


@dataclass(frozen=True)
class Sweep:
    """One ngspice run: a device at one corner, one L and one finger width, over VSB, VDS and VGS.

    The deck holds the device three times, as one, two and three fingers, on the same nodes. Currents, gm,
    gds and noise come from the one-finger device. Each gate capacitance splits into a part per finger, the
    difference of one and two fingers, and a part once per device, which the kit's model adds for the fringe
    and the gate-bulk overlap. The junction capacitances split the same way between one and three fingers.
    """

    device: str
    corner: kit.Corner
    length: float
    finger_width: float
    # (VSB, VDS) of each curve, where a test sweeps curves off the tables' grid
    biases: tuple = None

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_l{self.length:g}_w{self.finger_width:g}"

    @property
    def sign(self):
        """Terminal voltages of a PMOS are the negated magnitudes."""
        return -1 if self.device.endswith("pmos") else 1

    def saved(self):
        one, two, three = (f"@n.{name}.n{self.device}" for name in ("xone", "xtwo", "xthree"))
        return ([f"{one}[{value}]" for value in OPERATING_POINT + CAPACITANCES + JUNCTIONS]
                + [f"{two}[{value}]" for value in CAPACITANCES]
                + [f"{three}[{value}]" for value in JUNCTIONS])

    def plan(self):
        """(VSB, VDS, VGS points) of every curve, in the order the deck runs them."""
        if self.biases is None:
            return [(VSB[i], VDS[j], vgs_points(i, j)) for i, j in curves()]
        return [(vsb, vds, round(vgs_top(vds, vsb) / VGS_STEP) + 1) for vsb, vds in self.biases]

    def deck(self):
        saved = " ".join(self.saved())
        width = self.finger_width
        lines = [
            f"gm/ID sweep of {self.device} at {self.corner.name}, L = {self.length:g} um, {width:g} um fingers",
            f".lib cornerMOShv.lib mos_{self.corner.process}",
            f".temp {self.corner.temp:g}",
            "Vg g 0 0",
            "Vd d 0 0",
            "Vb b 0 0",
            f"Xone d g 0 b {self.device} w={width:g}u l={self.length:g}u ng=1",
            f"Xtwo d g 0 b {self.device} w={2 * width:g}u l={self.length:g}u ng=2",
            f"Xthree d g 0 b {self.device} w={3 * width:g}u l={self.length:g}u ng=3",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=8",
            f"save {saved}",
        ]
        for number, (vsb, vds, points) in enumerate(self.plan()):
            stop = self.sign * (points - 1) * VGS_STEP
            lines += [
                f"alter vb dc={-self.sign * vsb:g}",
                f"alter vd dc={self.sign * vds:g}",
                f"dc vg 0 {stop:.4g} {self.sign * VGS_STEP:g}",
                f"wrdata {curve_file(number)} {saved}",
            ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def rows(self, folder):
        """Table rows from the files that the run wrote."""
        rows = []
        for number, (vsb, vds, points) in enumerate(self.plan()):
            for k, point in enumerate(read_curve(Path(folder) / curve_file(number), points)):
                rows.append(self.row(vds, vsb, k * VGS_STEP, point))
        return rows

    def row(self, vds, vsb, vgs, point):
        start = len(OPERATING_POINT)
        middle = start + len(CAPACITANCES) + len(JUNCTIONS)
        end = middle + len(CAPACITANCES)
        drain, gm, gds, vth, vdss, sid, sfl = point[:start]
        one = dict(zip(CAPACITANCES + JUNCTIONS, point[start:middle]))
        two = dict(zip(CAPACITANCES, point[middle:end]))
        three = dict(zip(JUNCTIONS, point[end:]))
        width = self.finger_width

        # PSP gives intrinsic gate capacitances, so the overlaps are added here
        def gate(parts):
            return {
                "cgg": parts["cgg"] + parts["cgsol"] + parts["cgdol"] + parts["lp_cgbov"],
                "cgs": parts["cgs"] + parts["cgsol"],
                "cgd": parts["cgd"] + parts["cgdol"],
            }

        single, double = gate(one), gate(two)
        per_finger = {name: (double[name] - single[name]) / width for name in single}
        device = {name: 2 * single[name] - double[name] for name in single}

        # The kit makes both outer diffusions of an even count sources, so the junctions are split between
        # one and three fingers. A split between one and two would miss cjd and cjs at 17 fingers by 80%.
        # The device part is that of an odd count, and tables.device() derives an even count's from it.
        for name in JUNCTIONS:
            per_finger[name] = (three[name] - one[name]) / (2 * width)
            device[name] = (3 * one[name] - three[name]) / 2

        values = {
            "id_per_um": drain / width,
            "gm_id": gm / drain,
            "gds_id": gds / drain,
            "vth": vth,
            "vdsat": vdss,
            "sid_per_um": sid / width,
            "sfl_per_um": sfl / width,
        }
        values |= {f"{name}_per_um": value for name, value in per_finger.items()}
        values |= {f"{name}_device": value for name, value in device.items()}
        return (self.length, vds, vsb, round(vgs, 4), *(values[name] for name in VALUES))


def curve_file(number):
    return f"curve_{number}.txt"


def read_curve(path, points):
    """The VGS points of one wrdata file, each a tuple of the saved values."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) != points + 1:
        raise SweepError(f"{path}: {len(lines) - 1} VGS points, expected {points}")
    expected = len(OPERATING_POINT) + 2 * len(CAPACITANCES) + 2 * len(JUNCTIONS) + 1
    found = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers") from None
        if len(fields) != expected or not all(map(math.isfinite, fields)):
            raise SweepError(f"{path}:{number}: expected {expected} finite numbers")
        found.append(tuple(fields[1:]))
    return found


def facts(device, corner, finger_width, kit_name):
    # The kit carries no version number, so a digest of its model files stands for one
    return {
        "kit": kit_name,
        "models": kit.model_fingerprint(kit_name),
        "device": device,
        "corner": corner.name,
        "process": corner.process,
        "temp": f"{corner.temp:g}",
        "finger_um": f"{finger_width:g}",
    }


def sweep(devices, corners, plan, out, runs=RUNS, jobs=None, kit_name=kit.KIT):
    """Run every sweep and write one table per device, corner and finger width; return the paths.

    plan(device, corner) gives the (L, finger width) pairs to sweep.
    """
    for device in devices:
        kit.check_device(device, kit_name)
        if device not in LENGTHS:
            raise SweepError(f"no sweep is set up for {device}; gotsa sweeps {', '.join(LENGTHS)}")
    sweeps = [Sweep(device, corner, length, width)
              for device in devices
              for corner in corners
              for length, width in plan(device, corner)]

    def task(each):
        folder = Path(runs) / each.name
        ngspice.run(each.deck(), folder, kit_name=kit_name)
        return each.rows(folder)

    results = ngspice.run_all([lambda each=each: task(each) for each in sweeps], jobs)

    # One table per device, corner and finger width, compressed on the same pool
    groups = {}
    for each, result in zip(sweeps, results):
        groups.setdefault((each.device, each.corner, each.finger_width), []).extend(result)
    written = [table_file(out, device, corner.name, width) for device, corner, width in groups]

    def write(path, key, rows):
        device, corner, width = key
        write_table(path, facts(device, corner, width, kit_name), rows)

    ngspice.run_all([lambda path=path, key=key, rows=rows: write(path, key, rows)
                     for path, (key, rows) in zip(written, groups.items())], jobs)
    return written


def compare(built, committed, tolerance=CHECK_TOLERANCE):
    """Differences between a freshly swept table and the committed one, as messages."""
    new = read_table(built)
    old = read_table(committed)
    problems = []
    if new.kit != old.kit or new.models != old.models:
        problems.append(f"{committed}: made from {old.kit} models {old.models}, the kit now gives {new.models}")
    for a, length in enumerate(new.lengths):
        if length not in old.lengths:
            problems.append(f"{committed}: no curves at L = {length:g} um")
            continue
        b = int(np.flatnonzero(old.lengths == length)[0])
        cgg = old.columns["cgg_per_um"][b]
        for column in VALUES:
            fresh, reference = new.columns[column][a], old.columns[column][b]
            present = ~np.isnan(reference)
            if np.isnan(fresh[present]).any():
                problems.append(f"{committed}: {column} is missing from the fresh sweep at L = {length:g} um")
                continue

            # A capacitance that crosses zero is compared against the largest Cgg of its curve, the
            # per-device parts against the device part of Cgg
            if column in ("cgs_per_um", "cgd_per_um"):
                floor = tolerance * np.fmax.reduce(abs(cgg), axis=-1, keepdims=True)
            elif column in ("cgs_device", "cgd_device", "cgg_device"):
                floor = tolerance * abs(old.columns["cgg_device"][b])
            else:
                floor = np.zeros_like(reference)
            allowed = np.fmax(tolerance * abs(reference), floor)
            excess = np.where(present, abs(fresh - reference) / np.maximum(allowed, 1e-300), 0.0)
            j, i, k = np.unravel_index(int(np.argmax(excess)), excess.shape)
            if excess[j, i, k] > 1:
                problems.append(
                    f"{committed}: {column} at L = {length:g} um, VDS = {VDS[j]:g} V, VSB = {VSB[i]:g} V, "
                    f"VGS = {new.vgs[k]:g} V is {fresh[j, i, k]:.5g}, committed {reference[j, i, k]:.5g}"
                )
    return problems


def check(folder=FOLDER, runs=None, jobs=None, kit_name=kit.KIT):
    """Sweep the CI subset again and compare it with the committed tables."""
    runs = Path(runs) if runs else RUNS / "check"
    corners = [kit.corner(name) for name in CHECK_SUBSET]
    built = sweep(DEVICES, corners, lambda device, corner: [CHECK_SUBSET[corner.name]], runs / "tables",
                  runs=runs, jobs=jobs, kit_name=kit_name)
    problems = []
    for path in built:
        committed = Path(folder) / path.name
        if not committed.is_file():
            problems.append(f"{committed} does not exist")
            continue
        problems += compare(path, committed)
    return built, problems


def main(args):
    """gotsa tables, without the lookup."""
    started = time.monotonic()
    if args.check:
        built, problems = check(args.out, jobs=args.jobs, kit_name=args.kit)
        for line in problems:
            print(f"tables: {line}")
        verdict = "differ from" if problems else "equal"
        print(f"tables: {len(built)} regenerated subsets {verdict} the committed tables within {CHECK_TOLERANCE:.1%}")
        return 1 if problems else 0

    corners = [kit.corner(name) for name in args.corner] if args.corner else kit.corners()
    devices = args.device or DEVICES
    written = sweep(devices, corners, lambda device, corner: [(length, width) for width in FINGER_WIDTHS
                                                              for length in LENGTHS[device]],
                    args.out, jobs=args.jobs, kit_name=args.kit)
    for path in written:
        print(f"tables: wrote {path}")
    print(f"tables: {len(written)} tables in {time.monotonic() - started:.1f} s on {args.jobs or ngspice.workers()} workers")
    return 0
