"""gm/ID tables of the thick-oxide MOS devices, swept with ngspice."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gotsa import kit, ngspice

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# L from each model's least length to the top of its range, in um
LENGTHS = {
    "sg13_hv_nmos": (0.45, 0.6, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
    "sg13_hv_pmos": (0.4, 0.6, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
}
VDS = (0.05, 0.3, 0.6, 1.0, 1.5, 2.0, 3.3)
VSB = (0.0, 0.55)
VGS_STEP = 0.025
VGS_MAX = 3.3
VGS_POINTS = round(VGS_MAX / VGS_STEP) + 1
WIDTH_UM = 10.0

# Subset that CI sweeps again, one L at each corner
CHECK_LENGTHS = {"tt": 1.0, "ss_hot": 5.0, "ff_cold": 0.6}
CHECK_TOLERANCE = 1e-3

GRID = ("l_um", "vds", "vsb", "vgs")
VALUES = (
    "id_per_um",
    "gm_id",
    "gds_id",
    "cgg_per_um",
    "cgs_per_um",
    "cgd_per_um",
    "ft",
    "vth",
    "vdsat",
    "sid_per_um",
    "sfl_per_um",
)
COLUMNS = GRID + VALUES
UNITS = (
    "l_um um, vds vsb vgs V (magnitudes), id_per_um A/um, gm_id 1/V, gds_id 1/V, cgg_per_um cgs_per_um cgd_per_um F/um, "
    "ft Hz, vth vdsat V, sid_per_um A^2/Hz/um, sfl_per_um A^2/Hz/um at 1 Hz"
)

# PSP operating-point values read after each sweep
OPERATING_POINT = ("ide", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "lp_cgbov", "vth", "vdss", "sid", "sfl")

FOLDER = Path("tests/cases/gmid")
RUNS = Path("build/tables")


class SweepError(RuntimeError):
    """A sweep that could not be run or read."""


@dataclass(frozen=True)
class Sweep:
    """One ngspice run: a device at one corner and one L, over VSB, VDS and VGS."""

    device: str
    corner: kit.Corner
    length: float

    @property
    def name(self):
        return f"{self.device}_{self.corner.name}_l{self.length:g}"

    @property
    def sign(self):
        """Terminal voltages of a PMOS are the negated magnitudes."""
        return -1 if self.device.endswith("pmos") else 1

    def deck(self):
        instance = f"n.xm1.n{self.device}"
        saved = " ".join(f"@{instance}[{name}]" for name in OPERATING_POINT)
        lines = [
            f"gm/ID sweep of {self.device} at {self.corner.name}, L = {self.length:g} um",
            f".lib cornerMOShv.lib mos_{self.corner.process}",
            f".temp {self.corner.temp:g}",
            "Vg g 0 0",
            "Vd d 0 0",
            "Vb b 0 0",
            f"XM1 d g 0 b {self.device} w={WIDTH_UM:g}u l={self.length:g}u ng=1",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=8",
            f"save {saved}",
        ]
        stop = self.sign * VGS_MAX
        step = self.sign * VGS_STEP
        for i, vsb in enumerate(VSB):
            for j, vds in enumerate(VDS):
                lines += [
                    f"alter vb dc={-self.sign * vsb:g}",
                    f"alter vd dc={self.sign * vds:g}",
                    f"dc vg 0 {stop:g} {step:g}",
                    f"wrdata {self.curve_file(i, j)} {saved}",
                ]
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    @staticmethod
    def curve_file(i, j):
        return f"curve_{i}_{j}.txt"

    def rows(self, folder):
        """Table rows from the files that the run wrote."""
        rows = []
        for i, vsb in enumerate(VSB):
            for j, vds in enumerate(VDS):
                path = Path(folder) / self.curve_file(i, j)
                for k, point in enumerate(read_curve(path)):
                    rows.append(self.row(vds, vsb, k * VGS_STEP, point))
        return rows

    def row(self, vds, vsb, vgs, point):
        drain, gm, gds, cgg, cgs, cgd, cgsol, cgdol, cgbov, vth, vdss, sid, sfl = point
        width = WIDTH_UM

        # PSP gives intrinsic gate capacitances, so the three overlaps are added here. Its own fT
        # (fug) leaves out the gate-bulk overlap, so fT is worked out from the total Cgg instead.
        total = cgg + cgsol + cgdol + cgbov
        return (
            self.length,
            vds,
            vsb,
            round(vgs, 4),
            drain / width,
            gm / drain,
            gds / drain,
            total / width,
            (cgs + cgsol) / width,
            (cgd + cgdol) / width,
            gm / (2 * math.pi * total),
            vth,
            vdss,
            sid / width,
            sfl / width,
        )


def read_curve(path):
    """The VGS points of one wrdata file, each a tuple of OPERATING_POINT values."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) != VGS_POINTS + 1:
        raise SweepError(f"{path}: {len(lines) - 1} VGS points, expected {VGS_POINTS}")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a row of numbers") from None
        if len(fields) != len(OPERATING_POINT) + 1 or not all(map(math.isfinite, fields)):
            raise SweepError(f"{path}:{number}: expected {len(OPERATING_POINT) + 1} finite numbers")
        points.append(tuple(fields[1:]))
    return points


def header(device, corner, kit_name):
    # The kit carries no version number, so a digest of its model files stands for one
    models = kit.model_fingerprint(kit_name)
    return (
        f"# Generated by gotsa tables (make tables) from kit {kit_name}, MOS models sha256 {models}; do not edit.\n"
        f"# kit={kit_name} models={models} device={device} corner={corner.name} "
        f"process={corner.process} temp={corner.temp:g} width_um={WIDTH_UM:g} fingers=1\n"
        f"# units: {UNITS}\n"
    )


def write_table(path, device, corner, rows, kit_name):
    text = [header(device, corner, kit_name), ",".join(COLUMNS) + "\n"]
    for row in rows:
        grid = ",".join(f"{value:g}" for value in row[: len(GRID)])
        values = ",".join(f"{value:.5g}" for value in row[len(GRID) :])
        text.append(f"{grid},{values}\n")
    Path(path).write_text("".join(text))


def table_file(folder, device, corner_name):
    return Path(folder) / f"{device}_{corner_name}.csv"


def sweep(devices, corners, lengths, out, runs=RUNS, jobs=None, kit_name=kit.KIT):
    """Run every sweep and write one table per device and corner; return the paths."""
    for device in devices:
        kit.check_device(device, kit_name)
        if device not in LENGTHS:
            raise SweepError(f"no sweep is set up for {device}; gotsa sweeps {', '.join(LENGTHS)}")
    plans = [
        Sweep(device, corner, length)
        for device in devices
        for corner in corners
        for length in lengths(device, corner)
    ]

    def task(plan):
        folder = Path(runs) / plan.name
        ngspice.run(plan.deck(), folder, kit_name=kit_name)
        return plan.rows(folder)

    results = ngspice.run_all([lambda plan=plan: task(plan) for plan in plans], jobs)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices:
        for corner in corners:
            rows = [row for plan, result in zip(plans, results) if (plan.device, plan.corner) == (device, corner)
                    for row in result]
            path = table_file(out, device, corner.name)
            write_table(path, device, corner, rows, kit_name)
            written.append(path)
    return written


def compare(built, committed, tolerance=CHECK_TOLERANCE):
    """Differences between a freshly swept table and the committed one, as messages."""
    from gotsa.tables import read_table

    new = read_table(built)
    old = read_table(committed)
    problems = []
    if new.kit != old.kit or new.models != old.models:
        problems.append(f"{committed}: made from {old.kit} models {old.models}, the kit now gives {new.models}")
    for key, curve in new.curves.items():
        if key not in old.curves:
            problems.append(f"{committed}: no curve at L = {key[0]:g} um, VDS = {key[1]:g} V, VSB = {key[2]:g} V")
            continue
        reference = old.curves[key]
        for column in VALUES:
            a, b = curve[column], reference[column]
            # A capacitance that crosses zero is compared against the curve's Cgg
            floor = tolerance * abs(reference["cgg_per_um"]).max() if column in ("cgs_per_um", "cgd_per_um") else 0.0
            allowed = np.maximum(tolerance * abs(b), floor)
            excess = abs(a - b) / np.maximum(allowed, 1e-300)
            worst = int(excess.argmax())
            if abs(a[worst] - b[worst]) > allowed[worst]:
                problems.append(
                    f"{committed}: {column} at L = {key[0]:g} um, VDS = {key[1]:g} V, VSB = {key[2]:g} V, "
                    f"VGS = {curve['vgs'][worst]:g} V is {a[worst]:.5g}, committed {b[worst]:.5g}"
                )
    return problems


def check(folder=FOLDER, runs=None, jobs=None, kit_name=kit.KIT):
    """Sweep the CI subset again and compare it with the committed tables."""
    runs = Path(runs) if runs else RUNS / "check"
    corners = [kit.corner(name) for name in CHECK_LENGTHS]
    built = sweep(DEVICES, corners, lambda device, corner: [CHECK_LENGTHS[corner.name]], runs / "tables",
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
    written = sweep(devices, corners, lambda device, corner: LENGTHS[device], args.out,
                    jobs=args.jobs, kit_name=args.kit)
    for path in written:
        print(f"tables: wrote {path}")
    print(f"tables: {len(written)} tables in {time.monotonic() - started:.1f} s on {args.jobs or ngspice.workers()} workers")
    return 0
