"""Looking devices up in the gm/ID tables."""

import math
import numbers

import numpy as np

from gotsa import kit
from gotsa.table_format import (FINGER_WIDTHS, FOLDER, LENGTHS, POSITIVE, SWITCH_VDS, VALUES, VDS,
                                VGS_STEP, VOLTAGE_MAX, VSB, TableError, kept, read_table, table_file, vgs_points,
                                vgs_top)

# Order of the lookup's printout: the figures per um of width, then the device's own
PRINTED = ("id_per_um", "gm_id", "cgg_per_um", "vdsat", "vgs", "gds_id", "cgs_per_um", "cgd_per_um", "cjd_per_um",
           "cjs_per_um", "cgg_device", "cgs_device", "cgd_device", "cjd_device", "cjs_device", "ft", "vth",
           "sid_per_um", "sfl_per_um")
DEVICE_PRINTED = ("width_um", "id", "gm", "gds", "cgg", "cgs", "cgd", "cjd", "cjs", "ft_device", "sid", "sfl")

BISECTIONS = 32
ITERATIONS = 60


def load(device, corner, finger_width=10.0, folder=FOLDER, kit_name=kit.KIT):
    """The table of a device at a corner of the specification and one finger width."""
    kit.check_device(device, kit_name)
    kit.corner(corner)
    if finger_width not in FINGER_WIDTHS:
        raise TableError(f"no table has {finger_width:g} um fingers; every device is drawn from fingers of "
                         f"{' or '.join(f'{width:g}' for width in FINGER_WIDTHS)} um")
    path = table_file(folder, device, corner, finger_width)
    if not path.is_file():
        raise TableError(f"no table of {device} at corner {corner} with {finger_width:g} um fingers: {path} does not "
                         "exist (make tables writes it)")
    table = read_table(path)
    if (table.kit, table.device, table.corner, table.finger_width) != (kit_name, device, corner, finger_width):
        raise TableError(f"{path} holds {table.device} at {table.corner} with {table.finger_width:g} um fingers from "
                         f"{table.kit}, not {device} at {corner} with {finger_width:g} um fingers from {kit_name}")
    missing = sorted(set(LENGTHS[device]) - set(table.lengths))
    if missing:
        raise TableError(f"{path} lacks L = {', '.join(f'{l:g}' for l in missing)} um (make tables writes it whole)")
    extra = sorted(set(table.lengths) - set(LENGTHS[device]))
    if extra:
        raise TableError(f"{path}: L = {', '.join(f'{l:g}' for l in extra)} um is not on the sweep's grid")
    return table


# Weights over the grid

def inside(grid, value, name, unit):
    if not grid[0] <= value <= grid[-1]:
        raise TableError(f"{name} = {value:g} {unit} is outside the table's {grid[0]:g} to {grid[-1]:g} {unit}")


def lagrange(points, at):
    """Weights of a polynomial through points, evaluated at one place."""
    weights = []
    for j, x in enumerate(points):
        weight = 1.0
        for k, other in enumerate(points):
            if k != j:
                weight *= (at - other) / (x - other)
        weights.append(weight)
    return weights


def neighbours(grid, value, name, unit, scale=None, order=3):
    """Indices and weights of the grid points around value: a cubic through two on each side, fewer at
    the ends, or a straight line with order 1. scale maps the axis first (log L, log VDS)."""
    inside(grid, value, name, unit)
    upper = int(np.searchsorted(grid, value))
    if grid[upper] == value:
        return [(upper, 1.0)]
    lower = upper - 1
    indices = [lower, upper] if order == 1 else [k for k in (lower - 1, lower, upper, upper + 1) if 0 <= k < len(grid)]
    mapped = scale or (lambda x: x)
    return list(zip(indices, lagrange([mapped(grid[k]) for k in indices], mapped(value))))


# Cubic along VGS

def cubic(rows, counts, vgs):
    """Each row at its own VGS, by a cubic through the four nearest points of its curve."""
    position = vgs / VGS_STEP
    first = np.clip(np.floor(position).astype(int) - 1, 0, counts - 4)
    u = position - first
    basis = (-(u - 1) * (u - 2) * (u - 3) / 6, u * (u - 2) * (u - 3) / 2, -u * (u - 1) * (u - 3) / 2,
             u * (u - 1) * (u - 2) / 6)
    index = np.arange(len(rows))
    return sum(weight * rows[index, first + m] for m, weight in enumerate(basis))


def solve(rows, counts, low, high, target, falling):
    """VGS between grid indices low and high of each row where its cubic passes target."""
    left, right = low * VGS_STEP, high * VGS_STEP
    for _ in range(BISECTIONS):
        middle = (left + right) / 2
        value = cubic(rows, counts, middle)
        before = value > target if falling else value < target
        left, right = np.where(before, middle, left), np.where(before, right, middle)
    return (left + right) / 2


def brackets(rows, counts, name, target, words, where):
    """Grid indices either side of the place where each curve passes target, and any exact hits."""
    low, high, exact = [], [], []
    for row, count in zip(rows, counts):
        values = row[:count]
        if name == "gm_id":
            # From the peak of gm/ID upward, where it falls with VGS
            start = int(np.argmax(values))
            passed = np.flatnonzero(values[start:] <= target)
            if values[start] == target:
                crossing = start
            elif values[start] < target or not len(passed):
                crossing = None
            else:
                crossing = start + int(passed[0])
        else:
            # Upward from VGS = 0, on the rising stretch of the current
            passed = np.flatnonzero(values >= target)
            if values[0] > target or not len(passed):
                crossing = None
            else:
                crossing = int(passed[0])
        if crossing is None:
            raise TableError(f"{words} is not reached on a curve around {where}")
        exact.append(values[crossing] == target)
        low.append(max(crossing - 1, 0))
        high.append(crossing)
    return np.array(low), np.array(high), np.array(exact)


def check_bias(table, l, vds, vsb, vgs):
    inside(table.lengths, l, "L", "um")
    inside(table.vds, vds, "VDS", "V")
    inside(table.vsb, vsb, "VSB", "V")
    if vds + vsb > VOLTAGE_MAX + 1e-9:
        raise TableError(f"VDS + VSB = {vds + vsb:g} V is above the {VOLTAGE_MAX:g} V that the tables hold")
    if vgs is not None:
        top = vgs_top(vds, vsb)
        if not 0 <= vgs <= top + 1e-9:
            reason = (f"; above {top:g} V they hold only the switches' VDS, up to {SWITCH_VDS:g} V"
                      if vds > SWITCH_VDS and top < VOLTAGE_MAX - vsb else "")
            raise TableError(f"VGS = {vgs:g} V is outside the 0 to {top:g} V that the tables hold at VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V{reason}")


class Unreachable(TableError):
    """A target that the curves around a bias do not reach once lined up."""


class Around:
    """The curves around one bias, their weights, and the gate voltage on each of them."""

    def __init__(self, table, l, vds, vsb):
        # Linear in log L, cubic in log VDS and in VSB
        points = [
            (a, j, i, wa * wj * wi)
            for a, wa in neighbours(table.lengths, l, "L", "um", math.log, order=1)
            for j, wj in neighbours(table.vds, vds, "VDS", "V", math.log)
            for i, wi in neighbours(table.vsb, vsb, "VSB", "V")
        ]
        for a, j, i, _ in points:
            if not kept(i, j):
                raise TableError(f"{table.path} holds no curve at VDS = {VDS[j]:g} V, VSB = {VSB[i]:g} V")
        a, j, i, self.weights = (np.array(column) for column in zip(*points))
        self.counts = np.array([vgs_points(each_i, each_j) for each_i, each_j in zip(i, j)])
        self.rows = {column: table.columns[column][a, j, i] for column in VALUES}
        self.where = f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"

        # VGS - VT along each curve, made monotonic, and the span that every curve covers
        self.overdrives = [np.maximum.accumulate(np.arange(count) * VGS_STEP - vth[:count])
                           for vth, count in zip(self.rows["vth"], self.counts)]
        self.reach = (max(over[0] for over in self.overdrives), min(over[-1] for over in self.overdrives))

    def at(self, column, gates):
        """One column of each curve at its gate voltage."""
        values = self.rows[column]
        if column in POSITIVE:
            return np.exp(cubic(np.log(values), self.counts, gates))
        return cubic(values, self.counts, gates)

    def mix(self, column, gates):
        """One column at the bias, on a log scale where it is positive."""
        if column in POSITIVE:
            return math.exp(self.weights @ cubic(np.log(self.rows[column]), self.counts, gates))
        return float(self.weights @ cubic(self.rows[column], self.counts, gates))

    def at_gm_id(self, target):
        """Each curve at the given gm/ID, above its peak."""
        rows = self.rows["gm_id"]
        low, high, exact = brackets(rows, self.counts, "gm_id", target, f"gm/ID = {target:g} /V", self.where)
        return np.where(exact, high * VGS_STEP, solve(rows, self.counts, low, high, target, True))

    def at_overdrive(self, overdrive):
        """Each curve where VGS - VT equals overdrive. Curves of different L, VDS and VSB are lined up this
        way, so that each sits at the same level of inversion."""
        grid = np.arange(self.counts.max()) * VGS_STEP
        return np.array([np.interp(overdrive, over, grid[: len(over)]) for over in self.overdrives])

    def aligned(self, figure, slope, target, words, tolerance):
        """Gate voltages at the one overdrive where figure(gates) equals target; figure rises with the
        overdrive, and slope(gates) is its derivative or a fair guess at it."""
        low, high = self.reach
        below, above = (figure(self.at_overdrive(end)) - target for end in (low, high))
        if not below <= 0 <= above:
            raise Unreachable(f"{words} is not reached at {self.where} once its curves are lined up")
        overdrive = low - below * (high - low) / (above - below)
        for _ in range(ITERATIONS):
            gates = self.at_overdrive(overdrive)
            miss = figure(gates) - target
            if abs(miss) < tolerance:
                return gates
            if miss < 0:
                low = overdrive
            else:
                high = overdrive

            # Newton's step where it stays inside the bracket, halving otherwise
            step = overdrive - miss / max(slope(gates), 0.1)
            overdrive = step if low < step < high else (low + high) / 2
        raise TableError(f"{words} did not converge at {self.where}")

    def for_vgs(self, vgs):
        """Gate voltages whose weighted sum is vgs, at one overdrive. Where the curves can't be lined up, near
        the ends of their VGS span, each is read at vgs itself."""
        if np.any(vgs > (self.counts - 1) * VGS_STEP + 1e-9):
            raise TableError(f"VGS = {vgs:g} V lies beyond a curve around {self.where}")
        if len(self.counts) == 1:
            return np.array([float(vgs)])
        try:
            return self.aligned(lambda gates: float(self.weights @ gates), lambda gates: 1.0, vgs,
                                f"VGS = {vgs:g} V", 1e-13)
        except Unreachable:
            return np.full(len(self.counts), float(vgs))

    def for_current(self, current):
        """Gate voltages at one overdrive where the weighted log current is that of the target. Where the
        curves can't be lined up, each is solved for the current on its own."""
        if not current > 0:
            raise TableError(f"ID/W = {current:g} A/um is not a positive current")
        target = math.log(current)
        words = f"ID/W = {current:g} A/um"
        try:
            return self.aligned(lambda gates: float(self.weights @ np.log(self.at("id_per_um", gates))),
                                lambda gates: float(self.weights @ self.at("gm_id", gates)), target, words, 1e-10)
        except Unreachable:
            logs = np.log(self.rows["id_per_um"])
            low, high, exact = brackets(logs, self.counts, "id_per_um", target, words, self.where)
            return np.where(exact, high * VGS_STEP, solve(logs, self.counts, low, high, target, False))



def lookup(table, l, vds, vsb, vgs=None, gm_id=None, id_per_um=None):
    """Every column at one bias, given VGS, gm/ID or ID/W, interpolated in L, VDS and VSB."""
    given = [(name, value) for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_per_um", id_per_um))
             if value is not None]
    if len(given) != 1:
        raise TableError("give exactly one of VGS, gm/ID and ID/W")
    (name, value), = given
    check_bias(table, l, vds, vsb, vgs)
    around = Around(table, l, vds, vsb)

    # The gate voltage on each neighbouring curve
    if name == "gm_id":
        gates = around.at_gm_id(value)
    elif name == "vgs":
        gates = around.for_vgs(value)
    else:
        gates = around.for_current(value)

    result = {"vgs": float(around.weights @ gates)} | {column: around.mix(column, gates) for column in VALUES}
    top = vgs_top(vds, vsb)
    if name != "vgs" and not 0 <= result["vgs"] <= top + 1e-9:
        words = f"gm/ID = {value:g} /V" if name == "gm_id" else f"ID/W = {value:g} A/um"
        raise TableError(f"{words} needs VGS = {result['vgs']:.4g} V, outside the 0 to {top:g} V that the tables "
                         f"hold at VDS = {vds:g} V, VSB = {vsb:g} V")
    result["ft"] = result["gm_id"] * result["id_per_um"] / (2 * math.pi * result["cgg_per_um"])
    if name != "vgs":
        result[name] = value
    return result


def current_per_um(table, l, vds, vsb, vgs):
    """ID/W alone at one VGS, for callers that need it many times over and no other column."""
    check_bias(table, l, vds, vsb, vgs)
    around = Around(table, l, vds, vsb)
    return around.mix("id_per_um", around.for_vgs(vgs))


def device(table, fingers, l, vds, vsb, vgs=None, gm_id=None, id_per_um=None):
    """A whole device of fingers of the table's width: the lookup's columns and the device's own figures."""
    if isinstance(fingers, bool) or not (isinstance(fingers, numbers.Integral) and fingers >= 1):
        raise TableError(f"a device has a whole, positive number of fingers, not {fingers}")
    point = lookup(table, l, vds, vsb, vgs=vgs, gm_id=gm_id, id_per_um=id_per_um)
    width = fingers * table.finger_width
    current = point["id_per_um"] * width
    gate = {part: point[f"{part}_per_um"] * width + point[f"{part}_device"] for part in ("cgg", "cgs", "cgd")}

    # The table's junction parts per device are those of an odd count. Both outer diffusions of an even
    # count are sources, so it has no drain part and twice the source part.
    ends = {"cjd": fingers % 2, "cjs": 2 - fingers % 2}
    junction = {part: point[f"{part}_per_um"] * width + ends[part] * point[f"{part}_device"] for part in ends}
    gm = point["gm_id"] * current
    return point | gate | junction | {
        "width_um": width,
        "fingers": fingers,
        "id": current,
        "gm": gm,
        "gds": point["gds_id"] * current,
        "ft_device": gm / (2 * math.pi * gate["cgg"]),
        "sid": point["sid_per_um"] * width,
        "sfl": point["sfl_per_um"] * width,
    }


def main(args):
    """gotsa tables lookup."""
    width = parse_length(args.finger_width, "the finger width")
    table = load(args.device, args.corner, width, args.folder, args.kit)
    result = device(table, args.fingers, parse_length(args.l), args.vds, args.vsb, vgs=args.vgs, gm_id=args.gm_id,
                    id_per_um=args.id_per_um)
    for name in PRINTED + DEVICE_PRINTED:
        print(f"{name} = {result[name]:.5g}")
    return 0


def parse_length(text, name="L"):
    """A length in um, written as 1u, 1um or 1."""
    number = str(text).lower().removesuffix("um").removesuffix("u")
    try:
        return float(number)
    except ValueError:
        raise TableError(f"{name} = {text} is not a length in um (write 1u or 1)") from None
