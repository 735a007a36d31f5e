import csv
import lzma
import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gotsa import cli, kit, tables
from gotsa.table_format import (COLUMNS, SWITCH_VDS, VALUES, VGS_ANALOG, VGS_STEP, VOLTAGE_MAX, TableError, read_table,
                                table_file, vgs_top)

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "cases" / "gmid"
NMOS = table_file(FOLDER, "sg13_hv_nmos", "tt", 10.0)
NARROW = table_file(FOLDER, "sg13_hv_nmos", "tt", 2.0)

# Grid point that most tests start from
POINT = {"l": 1.0, "vds": 1.2, "vsb": 0.0}
VGS = 0.7
BIAS = ["--l", "1u", "--vds", "1.2", "--vsb", "0"]
CHECKED = ("id_per_um", "gm_id", "cgg_per_um", "vdsat", "vth")


def text_lines(path):
    with lzma.open(path, "rt") as stream:
        return stream.read().splitlines()


def stored_rows(path):
    """Every row of a table file as {(L, VDS, VSB, VGS): {column: value}}, read without gotsa."""
    found = {}
    for fields in csv.reader(text_lines(path)[4:]):
        values = [float(value) for value in fields]
        found[tuple(values[:4])] = dict(zip(COLUMNS, values))
    return found


def one_length(lines):
    """The header and the curves at L = 1 um, which read_table takes as a table of one length."""
    return lines[:4] + [line for line in lines[4:] if line.startswith("1,")]


@pytest.fixture(scope="module")
def nmos():
    return tables.load("sg13_hv_nmos", "tt", 10.0, FOLDER)


@pytest.fixture(scope="module")
def narrow():
    return tables.load("sg13_hv_nmos", "tt", 2.0, FOLDER)


@pytest.fixture(scope="module")
def pmos():
    return tables.load("sg13_hv_pmos", "tt", 10.0, FOLDER)


@pytest.fixture(scope="module")
def lines():
    return text_lines(NMOS)


@pytest.fixture(scope="module")
def rows():
    return stored_rows(NMOS)


@pytest.fixture(scope="module")
def narrow_rows():
    return stored_rows(NARROW)


@pytest.fixture(scope="module")
def stored_curves(rows):
    """Each curve of the file as {column: array over its VGS points}."""
    grouped = {}
    for key in sorted(rows):
        grouped.setdefault(key[:3], []).append(rows[key])
    return {key: {name: np.array([row[name] for row in found]) for name in COLUMNS}
            for key, found in grouped.items()}


@pytest.fixture(scope="module")
def excerpt(lines):
    return one_length(lines)


def write(path, lines):
    with lzma.open(path, "wt", preset=0) as stream:
        stream.write("".join(line + "\n" for line in lines))
    return path


def replace(lines, index, line):
    return lines[:index] + [line] + lines[index + 1:]


def with_field(line, name, text):
    fields = line.split(",")
    fields[COLUMNS.index(name)] = text
    return ",".join(fields)


def row_index(lines, l=1.0, vds=1.2, vsb=0.0, vgs=VGS):
    start = ",".join(f"{value:g}" for value in (l, vds, vsb, vgs)) + ","
    return next(number for number, line in enumerate(lines) if line.startswith(start))


def command(capsys, *options):
    status = cli.main(["tables", "lookup", *options])
    out, err = capsys.readouterr()
    return status, out, err


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def check_totals(values, width, fingers):
    # Each figure is printed to five digits
    assert values["width_um"] == width
    current = values["id_per_um"] * width
    gate = {part: values[f"{part}_per_um"] * width + values[f"{part}_device"] for part in ("cgg", "cgs", "cgd")}
    ends = {"cjd": 1, "cjs": 1} if fingers % 2 else {"cjd": 0, "cjs": 2}
    junction = {part: values[f"{part}_per_um"] * width + ends[part] * values[f"{part}_device"] for part in ends}
    gm = values["gm_id"] * current
    expected = gate | junction | {
        "id": current,
        "gm": gm,
        "gds": values["gds_id"] * current,
        "ft_device": gm / (2 * math.pi * gate["cgg"]),
        "sid": values["sid_per_um"] * width,
        "sfl": values["sfl_per_um"] * width,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=5e-4, abs=0), name


# Grid point

GRID_POINTS = {
    "L 1, VDS 1.2": (1.0, 1.2, 0.0, 0.7),
    "least L, VSB 2.4": (0.45, 0.05, 2.4, 1.2),
    "L 10, top VDS": (10.0, 3.6, 0.0, 2.0),
    "VSB 0.9 below the switches": (0.6, 0.2, 0.9, 2.7),
}


@pytest.mark.parametrize("point", GRID_POINTS.values(), ids=GRID_POINTS.keys())
def test_grid_point_gives_its_row(nmos, rows, point):
    l, vds, vsb, vgs = point
    result = tables.lookup(nmos, l, vds, vsb, vgs=vgs)
    row = rows[point]
    for name in VALUES:
        assert result[name] == pytest.approx(row[name], rel=1e-9, abs=0), name
    ft = row["gm_id"] * row["id_per_um"] / (2 * math.pi * row["cgg_per_um"])
    assert result["ft"] == pytest.approx(ft, rel=1e-9, abs=0)
    assert result["vgs"] == pytest.approx(vgs, rel=1e-12, abs=0)


def test_command_prints_the_grid_point(rows):
    done = subprocess.run(
        [sys.executable, "-m", "gotsa", "tables", "lookup", "--device", "sg13_hv_nmos", "--corner", "tt", *BIAS,
         "--vgs", str(VGS)],
        capture_output=True,
        text=True,
        cwd=ROOT,
    )
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == [*tables.PRINTED, *tables.DEVICE_PRINTED]
    values = printed(done.stdout)
    row = rows[(*POINT.values(), VGS)]
    for name in VALUES:
        assert values[name] == pytest.approx(row[name], rel=1e-9, abs=0), name
    assert values["vgs"] == VGS
    check_totals(values, 10.0, 1)


@pytest.mark.parametrize("option, name", [("--gm-id", "gm_id"), ("--id-per-um", "id_per_um")])
def test_command_round_trip_gives_back_vgs(capsys, option, name):
    arguments = ["--device", "sg13_hv_nmos", "--corner", "tt", *BIAS, "--folder", str(FOLDER)]
    _, out, _ = command(capsys, *arguments, "--vgs", str(VGS))
    status, out, _ = command(capsys, *arguments, option, str(printed(out)[name]))
    assert status == 0
    assert printed(out)["vgs"] == pytest.approx(VGS, abs=0.003)


@pytest.mark.parametrize("fingers", [1, 3, 4])
def test_command_sums_a_device_of_narrow_fingers(capsys, narrow_rows, fingers):
    status, out, err = command(capsys, "--device", "sg13_hv_nmos", "--corner", "tt", *BIAS, "--vgs", str(VGS),
                               "--finger-width", "2u", "--fingers", str(fingers), "--folder", str(FOLDER))
    assert status == 0, err
    values = printed(out)
    row = narrow_rows[(*POINT.values(), VGS)]
    for name in VALUES:
        assert values[name] == pytest.approx(row[name], rel=1e-9, abs=0), name
    check_totals(values, 2.0 * fingers, fingers)


# Between grid points

BETWEEN = {
    "L 1 to 1.5": ((1.2, 1.2, 0.0, VGS), (1.0, 1.2, 0.0, VGS), (1.5, 1.2, 0.0, VGS)),
    "L 0.45 to 0.6": ((0.5, 1.2, 0.0, VGS), (0.45, 1.2, 0.0, VGS), (0.6, 1.2, 0.0, VGS)),
    "VDS 1.2 to 1.45": ((1.0, 1.3, 0.0, VGS), (1.0, 1.2, 0.0, VGS), (1.0, 1.45, 0.0, VGS)),
    "VSB 0.4 to 0.9": ((1.0, 1.2, 0.6, VGS), (1.0, 1.2, 0.4, VGS), (1.0, 1.2, 0.9, VGS)),
    "VGS 0.7 to 0.725": ((1.0, 1.2, 0.0, 0.71), (1.0, 1.2, 0.0, VGS), (1.0, 1.2, 0.0, 0.725)),
}


@pytest.mark.parametrize("name", CHECKED)
@pytest.mark.parametrize("point, low, high", BETWEEN.values(), ids=BETWEEN.keys())
def test_value_lies_between_its_neighbours(nmos, rows, point, low, high, name):
    l, vds, vsb, vgs = point
    value = tables.lookup(nmos, l, vds, vsb, vgs=vgs)[name]
    least, most = sorted((rows[low][name], rows[high][name]))
    assert least < most
    assert least <= value <= most


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_row_order_does_not_change_the_lookup(nmos, lines, tmp_path, order):
    data = lines[4:][::-1] if order == "reversed" else random.Random(7).sample(lines[4:], len(lines) - 4)
    copy = read_table(write(tmp_path / "table.csv.xz", lines[:4] + data))
    for point, _, _ in BETWEEN.values():
        l, vds, vsb, vgs = point
        for given in ({"vgs": vgs}, {"gm_id": 12.0}, {"id_per_um": 1e-6}):
            assert tables.lookup(copy, l, vds, vsb, **given) == tables.lookup(nmos, l, vds, vsb, **given)


# Interpolation scheme by hand

def lagrange_weights(points, at):
    return [math.prod((at - other) / (point - other) for other in points if other != point) for point in points]


def along(curve, values, vgs):
    """The cubic through the four grid points of a curve nearest to vgs."""
    nearest = np.sort(np.argsort(abs(curve["vgs"] - vgs))[:4])
    return float(np.dot(lagrange_weights(list(curve["vgs"][nearest]), vgs), values[nearest]))


def lined_up(curves, weights, vgs):
    """VGS on each curve at the one VGS - VT whose weighted sum of gates is vgs."""
    for curve in curves:
        assert np.all(np.diff(curve["vgs"] - curve["vth"]) > 0)

    def gates(overdrive):
        return np.array([np.interp(overdrive, curve["vgs"] - curve["vth"], curve["vgs"]) for curve in curves])

    low, high = -2.0, 4.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if np.dot(weights, gates(middle)) < vgs else (low, middle)
    return gates((low + high) / 2)


@pytest.mark.parametrize("name", ["id_per_um", "cgg_per_um", "sid_per_um"])
def test_geometric_midpoint_in_l_gives_geometric_mean(nmos, stored_curves, name):
    # The lookup lines the two lengths up at one VGS - VT, so each is read at its own gate voltage
    curves = [stored_curves[(length, 1.2, 0.0)] for length in (1.0, 1.5)]
    gates = lined_up(curves, [0.5, 0.5], VGS)
    expected = math.sqrt(math.prod(math.exp(along(curve, np.log(curve[name]), gate))
                                   for curve, gate in zip(curves, gates)))
    value = tables.lookup(nmos, math.sqrt(1.0 * 1.5), 1.2, 0.0, vgs=VGS)[name]
    assert value == pytest.approx(expected, rel=1e-6, abs=0)


def check_combination(table, stored_curves, point, keys, weights, name):
    l, vds, vsb, vgs = point
    curves = [stored_curves[key] for key in keys]
    gates = lined_up(curves, weights, vgs)
    result = tables.lookup(table, l, vds, vsb, vgs=vgs)
    if name == "id_per_um":
        expected = sum(weight * along(curve, np.log(curve[name]), gate)
                       for weight, curve, gate in zip(weights, curves, gates))
        assert math.log(result[name]) == pytest.approx(expected, rel=1e-7, abs=0)
    else:
        expected = sum(weight * along(curve, curve[name], gate) for weight, curve, gate in zip(weights, curves, gates))
        assert result[name] == pytest.approx(expected, rel=1e-7, abs=0)


@pytest.mark.parametrize("name", ["id_per_um", "gm_id"])
def test_off_grid_vds_is_cubic_in_log_vds(nmos, stored_curves, name):
    grid = (1.0, 1.2, 1.45, 1.7)
    weights = lagrange_weights([math.log(vds) for vds in grid], math.log(1.3))
    check_combination(nmos, stored_curves, (1.0, 1.3, 0.0, VGS), [(1.0, vds, 0.0) for vds in grid], weights, name)


@pytest.mark.parametrize("name", ["id_per_um", "gm_id"])
def test_off_grid_vsb_is_cubic_in_vsb(nmos, stored_curves, name):
    grid = (0.0, 0.4, 0.9, 1.6)
    weights = lagrange_weights(list(grid), 0.6)
    check_combination(nmos, stored_curves, (1.0, 1.2, 0.6, VGS), [(1.0, 1.2, vsb) for vsb in grid], weights, name)


ALONG = {
    "middle": (1.2, 0.71),
    "first points": (1.2, 0.01),
    "last points": (0.2, 3.59),
}


@pytest.mark.parametrize("name", ["id_per_um", "gm_id"])
@pytest.mark.parametrize("vds, vgs", ALONG.values(), ids=ALONG.keys())
def test_off_grid_vgs_is_cubic_along_the_curve(nmos, stored_curves, vds, vgs, name):
    check_combination(nmos, stored_curves, (1.0, vds, 0.0, vgs), [(1.0, vds, 0.0)], [1.0], name)


# Limits of the table

def top_row(table, column):
    """One column of the curve at POINT, at the highest VGS that the lookup takes there."""
    curve = table.curve(*POINT.values())
    return curve[column][round(vgs_top(POINT["vds"], POINT["vsb"]) / VGS_STEP)]


def stored(table, column, position):
    return table.curve(*POINT.values())[column][position]


OUTSIDE = {
    "L below the least": ({"l": 0.449}, "L = 0.449 um is outside the table's 0.45 to 10 um"),
    "L above 10": ({"l": 10.001}, "L = 10.001 um is outside"),
    "VDS below 0.05": ({"vds": 0.049}, "VDS = 0.049 V is outside the table's 0.05 to 3.6 V"),
    "VDS above 3.6": ({"vds": 3.601}, "VDS = 3.601 V is outside"),
    "VSB below 0": ({"vsb": -0.001}, "VSB = -0.001 V is outside the table's 0 to 2.4 V"),
    "VSB above 2.4": ({"vds": 0.05, "vsb": 2.401}, "VSB = 2.401 V is outside"),
    "VDS + VSB above 3.6": ({"vds": 3.2, "vsb": 0.401}, "VDS + VSB = 3.601 V is above the 3.6 V"),
    "VGS below 0": ({"vgs": -0.001}, "VGS = -0.001 V is outside the 0 to 2 V"),
    "gm/ID above the peak": (lambda table: {"gm_id": stored(table, "gm_id", slice(None)).max() * 1.001},
                             "is not reached on a curve around L = 1 um, VDS = 1.2 V, VSB = 0 V"),
    "ID/W above the curve": (lambda table: {"id_per_um": stored(table, "id_per_um", -1) * 1.001},
                             "is not reached on a curve around L = 1 um"),
    "ID/W below the curve": (lambda table: {"id_per_um": stored(table, "id_per_um", 0) * 0.999},
                             "is not reached on a curve around L = 1 um"),
    "ID/W of 0": ({"id_per_um": 0.0}, "ID/W = 0 A/um is not a positive current"),
    "ID/W negative": ({"id_per_um": -1e-6}, "ID/W = -1e-06 A/um is not a positive current"),
}

AT = {
    "least L": {"l": 0.45},
    "L 10": {"l": 10.0},
    "VDS 0.05": {"vds": 0.05},
    "VDS 3.6": {"vds": 3.6},
    "VSB 0": {"vsb": 0.0},
    "VSB 2.4": {"vsb": 2.4},
    "VDS + VSB 3.6": {"vds": 3.2, "vsb": 0.4},
    "VGS 0": {"vgs": 0.0},
    "gm/ID peak": lambda table: {"gm_id": stored(table, "gm_id", slice(None)).max()},
    "ID/W at the top VGS": lambda table: {"id_per_um": top_row(table, "id_per_um")},
    "least ID/W": lambda table: {"id_per_um": stored(table, "id_per_um", 0)},
}


def bias(table, change):
    given = {**POINT, "vgs": VGS, **(change(table) if callable(change) else change)}
    if "gm_id" in given or "id_per_um" in given:
        del given["vgs"]
    return given


@pytest.mark.parametrize("change, message", OUTSIDE.values(), ids=OUTSIDE.keys())
def test_just_outside_a_limit_fails(nmos, change, message):
    with pytest.raises(TableError, match=re.escape(message)):
        tables.lookup(nmos, **bias(nmos, change))


def test_least_length_is_that_of_each_device(nmos, pmos):
    with pytest.raises(TableError, match=re.escape("L = 0.4 um is outside the table's 0.45 to 10 um")):
        tables.lookup(nmos, 0.4, 1.2, 0.0, vgs=VGS)
    with pytest.raises(TableError, match=re.escape("L = 0.399 um is outside the table's 0.4 to 10 um")):
        tables.lookup(pmos, 0.399, 1.2, 0.0, vgs=VGS)
    tables.lookup(pmos, 0.4, 1.2, 0.0, vgs=VGS)


@pytest.mark.parametrize("change", AT.values(), ids=AT.keys())
def test_at_a_limit_succeeds(nmos, change):
    given = bias(nmos, change)
    result = tables.lookup(nmos, **given)
    for name in ("vgs", "gm_id", "id_per_um"):
        if name in given:
            assert result[name] == pytest.approx(given[name], rel=1e-12, abs=0)


TOPS = {
    "above the switches": (1.2, 0.0),
    "above the switches, VSB 0.4": (1.2, 0.4),
    "at the switches": (SWITCH_VDS, 0.4),
    "below the switches, VSB 2.4": (0.05, 2.4),
}


@pytest.mark.parametrize("vds, vsb", TOPS.values(), ids=TOPS.keys())
def test_vgs_just_above_its_top_fails(nmos, vds, vsb):
    top = vgs_top(vds, vsb)
    with pytest.raises(TableError) as raised:
        tables.lookup(nmos, 1.0, vds, vsb, vgs=top + 0.001)
    message = str(raised.value)
    assert message.startswith(f"VGS = {top + 0.001:g} V is outside the 0 to {top:g} V that the tables hold at "
                              f"VDS = {vds:g} V, VSB = {vsb:g} V")
    if vds > SWITCH_VDS:
        assert top == pytest.approx(VGS_ANALOG, rel=1e-12, abs=0)
        assert message.endswith(f"; above {top:g} V they hold only the switches' VDS, up to {SWITCH_VDS:g} V")
    else:
        assert top == pytest.approx(VOLTAGE_MAX - vsb, rel=1e-12, abs=0)
        assert message.endswith(f"VSB = {vsb:g} V")


@pytest.mark.parametrize("vds, vsb", TOPS.values(), ids=TOPS.keys())
def test_vgs_at_its_top_succeeds(nmos, vds, vsb):
    top = vgs_top(vds, vsb)
    assert tables.lookup(nmos, 1.0, vds, vsb, vgs=top)["vgs"] == pytest.approx(top, rel=1e-12, abs=0)


def test_vds_just_above_the_switches_lowers_the_top(nmos):
    with pytest.raises(TableError, match=re.escape("outside the 0 to 2 V that the tables hold at VDS = 0.201 V")):
        tables.lookup(nmos, 1.0, SWITCH_VDS + 0.001, 0.4, vgs=3.2)
    tables.lookup(nmos, 1.0, SWITCH_VDS + 0.001, 0.4, vgs=2.0)


# Near the ends of the curves' span, where lining them up at one VGS - VT would take a neighbour
# past its end, each is read at the given VGS instead
@pytest.mark.parametrize("l, vds, vsb", [(1.2, 1.2, 0.0), (1.0, 1.3, 0.0), (1.0, 1.2, 0.6)],
                         ids=["L off the grid", "VDS off the grid", "VSB off the grid"])
def test_vgs_0_between_grid_points_succeeds(nmos, l, vds, vsb):
    assert tables.lookup(nmos, l, vds, vsb, vgs=0.0)["vgs"] == pytest.approx(0.0, abs=1e-9)


TOP_BETWEEN = {
    "L and VDS off the grid": (1.2, 1.3, 0.0),
    "VSB off the grid, above the switches": (1.0, 1.2, 0.6),
    "VDS off the grid, below the switches": (1.0, 0.07, 0.0),
}


@pytest.mark.parametrize("l, vds, vsb", TOP_BETWEEN.values(), ids=TOP_BETWEEN.keys())
def test_top_vgs_between_grid_points_succeeds(nmos, l, vds, vsb):
    top = vgs_top(vds, vsb)
    assert tables.lookup(nmos, l, vds, vsb, vgs=top)["vgs"] == pytest.approx(top, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, factor", [("id_per_um", 1.001), ("gm_id", 0.999)])
def test_point_beyond_the_top_vgs_fails(nmos, name, factor):
    with pytest.raises(TableError, match="needs VGS = 2.* V, outside the 0 to 2 V that the tables hold"):
        tables.lookup(nmos, **POINT, **{name: top_row(nmos, name) * factor})


ROUND_TRIPS = {
    "VDS off the grid": (1.0, 1.3, 0.0, VGS),
    "L off the grid, strong inversion": (1.2, 1.2, 0.0, 1.95),
    "VDS off the grid, strong inversion": (1.0, 0.07, 0.0, 3.0),
    "VSB off the grid, weak inversion": (1.0, 1.2, 0.6, 0.2),
    "VSB off the grid, near threshold": (1.0, 1.2, 0.6, 0.4),
}


@pytest.mark.parametrize("l, vds, vsb, vgs", ROUND_TRIPS.values(), ids=ROUND_TRIPS.keys())
def test_current_round_trip_between_grid_points(nmos, l, vds, vsb, vgs):
    current = tables.lookup(nmos, l, vds, vsb, vgs=vgs)["id_per_um"]
    assert tables.lookup(nmos, l, vds, vsb, id_per_um=current)["vgs"] == pytest.approx(vgs, abs=1e-6)


# Given quantity

def test_no_given_quantity_fails(nmos):
    with pytest.raises(TableError, match="give exactly one of VGS, gm/ID and ID/W"):
        tables.lookup(nmos, **POINT)


@pytest.mark.parametrize("given", [{"vgs": VGS, "gm_id": 12.0}, {"gm_id": 12.0, "id_per_um": 1e-6},
                                   {"vgs": VGS, "gm_id": 12.0, "id_per_um": 1e-6}])
def test_more_than_one_given_quantity_fails(nmos, given):
    with pytest.raises(TableError, match="give exactly one"):
        tables.lookup(nmos, **POINT, **given)


# Garbled tables

def edit_header(old, new):
    return lambda lines, index: replace(lines, 1, lines[1].replace(old, new))


def edit_field(name, text):
    return lambda lines, index: replace(lines, index, with_field(lines[index], name, text))


def edit_grid(grid):
    return lambda lines, index: replace(lines, index, lines[index].replace("1,1.2,0,0.7,", grid))


def without_column(*names):
    """The table as written before it had these columns: the header and every row without them."""
    kept = [index for index, name in enumerate(COLUMNS) if name not in names]

    def edit(lines, index):
        rows = [",".join(line.split(",")[k] for k in kept) for line in lines[4:]]
        return lines[:3] + [",".join(COLUMNS[k] for k in kept)] + rows

    return edit


def add_row(grid, vgs=VGS):
    return lambda lines, index: lines + [lines[row_index(lines, vgs=vgs)].replace(f"1,1.2,0,{vgs:g},", grid)]


GARBLED = {
    "wrong first line": (lambda lines, index: replace(lines, 0, "# hand-made table"),
                         ":1: not a table written by gotsa tables"),
    "no corner": (edit_header(" corner=tt", ""), ":2: header lacks corner"),
    "no finger_um": (edit_header(" finger_um=10", ""), ":2: header lacks finger_um"),
    "no vmax": (edit_header(" vmax=3.6", ""), ":2: header lacks vmax"),
    "finger_um not a number": (edit_header("finger_um=10", "finger_um=ten"),
                               ":2: temp, finger_um and vmax must be numbers"),
    "other vmax": (edit_header("vmax=3.6", "vmax=3.3"), ":2: swept up to 3.3 V, not the 3.6 V that the lookup expects"),
    "wrong columns": (lambda lines, index: replace(lines, 3, lines[3].replace("gm_id,gds_id", "gds_id,gm_id")),
                      ":4: columns are not"),
    "not a number": (edit_field("gm_id", "x13.8"), ":{line}: not a row of numbers"),
    "field too few": (lambda lines, index: replace(lines, index, lines[index].rsplit(",", 1)[0]),
                      ":{line}: expected 21 finite numbers, found 20"),
    "field too many": (lambda lines, index: replace(lines, index, lines[index] + ",1"),
                       ":{line}: expected 21 finite numbers, found 22"),
    "NaN": (edit_field("gm_id", "nan"), ":{line}: expected 21 finite numbers, found 21"),
    "cgg_device not a number": (edit_field("cgg_device", "n/a"), ":{line}: not a row of numbers"),
    "cgs_device NaN": (edit_field("cgs_device", "nan"), ":{line}: expected 21 finite numbers, found 21"),
    "VGS point deleted": (lambda lines, index: lines[:index] + lines[index + 1:],
                          "82 of 83 VGS points at L = 1 um, VDS = 1.2 V, VSB = 0 V"),
    "VGS point repeated": (lambda lines, index: replace(lines, index + 1, lines[index]),
                           "VGS repeats at L = 1 um, VDS = 1.2 V, VSB = 0 V, VGS = 0.7 V"),
    "VGS off its grid": (edit_grid("1,1.2,0,0.71,"),
                         "VGS is off the sweep's 25 mV grid at L = 1 um, VDS = 1.2 V, VSB = 0 V, VGS = 0.71 V"),
    "VDS off its grid": (edit_grid("1,1.3,0,0.7,"), "VDS = 1.3 V is not on the sweep's grid"),
    "one VGS step beyond a curve": (add_row("1,1.2,0,2.075,", vgs=2.05), "a row lies outside the swept region, at "
                                    "L = 1 um, VDS = 1.2 V, VSB = 0 V, VGS = 2.075 V"),
    "curve the region leaves out": (add_row("1,3.6,2.4,0.7,"), "a row lies outside the swept region, at "
                                    "L = 1 um, VDS = 3.6 V, VSB = 2.4 V, VGS = 0.7 V"),
    "VSB 2.4 missing": (lambda lines, index: [line for line in lines if line.split(",")[2:3] != ["2.4"]],
                        "0 of 111 VGS points at L = 1 um, VDS = 0.05 V, VSB = 2.4 V"),
    "current not positive": (edit_field("id_per_um", "0"), "id_per_um is not positive everywhere "
                             "(L = 1 um, VDS = 1.2 V, VSB = 0 V, VGS = 0.7 V)"),
    "cjd_per_um not a number": (edit_field("cjd_per_um", "1.3e-16f"), ":{line}: not a row of numbers"),
    "cjd_device NaN": (edit_field("cjd_device", "nan"), ":{line}: expected 21 finite numbers, found 21"),
    "cjd_per_um negative": (edit_field("cjd_per_um", "-1.3e-16"), "cjd_per_um is not positive everywhere "
                            "(L = 1 um, VDS = 1.2 V, VSB = 0 V, VGS = 0.7 V)"),
    "cjs_device zero": (edit_field("cjs_device", "0"), "cjs_device is not positive everywhere"),
    "cjd_per_um column missing": (without_column("cjd_per_um"), ":4: columns are not l_um,vds,vsb,vgs,id_per_um,"),
    "cjd_per_um column named": (without_column("cjd_per_um"), "sfl_per_um (it lacks cjd_per_um, which make tables "
                                "writes)"),
    "table without junctions": (without_column("cjd_per_um", "cjs_per_um", "cjd_device", "cjs_device"),
                                ":4: columns are not l_um,vds,vsb,vgs,id_per_um,gm_id,gds_id,cgg_per_um,cgs_per_um,"
                                "cgd_per_um,cjd_per_um,cjs_per_um,cgg_device,cgs_device,cgd_device,cjd_device,"
                                "cjs_device,vth,vdsat,sid_per_um,sfl_per_um (it lacks cjd_per_um, cjs_per_um, "
                                "cjd_device, cjs_device, which make tables writes)"),
    "empty text": (lambda lines, index: [], ":1: not a table written by gotsa tables"),
}


@pytest.mark.parametrize("edit, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_table_fails(excerpt, tmp_path, edit, message):
    index = row_index(excerpt)
    path = write(tmp_path / "table.csv.xz", edit(excerpt, index))
    with pytest.raises(TableError, match=re.escape(message.format(line=index + 1))):
        read_table(path)


@pytest.mark.parametrize("vgs", ["3.625", "5"])
def test_row_beyond_a_full_curve_is_outside_the_region(excerpt, tmp_path, vgs):
    last = excerpt[row_index(excerpt, vds=0.05, vgs=3.6)]
    path = write(tmp_path / "table.csv.xz", excerpt + [last.replace("1,0.05,0,3.6,", f"1,0.05,0,{vgs},")])
    with pytest.raises(TableError, match=re.escape(f"a row lies outside the swept region, at L = 1 um, "
                                                   f"VDS = 0.05 V, VSB = 0 V, VGS = {float(vgs):g} V")):
        read_table(path)


def test_table_without_rows_fails(excerpt, tmp_path):
    path = write(tmp_path / "table.csv.xz", excerpt[:4])
    with pytest.raises(TableError, match=re.escape(f"{path}: no rows")):
        read_table(path)


def test_plain_csv_fails(excerpt, tmp_path):
    path = tmp_path / "table.csv.xz"
    path.write_text("".join(line + "\n" for line in excerpt[:100]))
    with pytest.raises(TableError, match=re.escape(f"{path}: not an xz-compressed table")):
        read_table(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "table.csv.xz"
    path.write_bytes(b"")
    with pytest.raises(TableError, match=re.escape(f"{path}: not an xz-compressed table")):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=re.escape(f"{tmp_path / 'table.csv.xz'} does not exist")):
        read_table(tmp_path / "table.csv.xz")


# Length set

def test_table_without_lengths_fails(excerpt, tmp_path):
    write(table_file(tmp_path, "sg13_hv_nmos", "tt", 10.0), excerpt)
    with pytest.raises(TableError, match=re.escape("lacks L = 0.45, 0.6, 1.5, 2, 3, 5, 10 um (make tables")):
        tables.load("sg13_hv_nmos", "tt", 10.0, tmp_path)


def test_table_with_a_length_off_the_grid_fails(lines, tmp_path):
    write(table_file(tmp_path, "sg13_hv_nmos", "tt", 10.0),
          lines + [line.replace("10,", "9,", 1) for line in lines if line.startswith("10,")])
    with pytest.raises(TableError, match="L = 9 um is not on the sweep's grid"):
        tables.load("sg13_hv_nmos", "tt", 10.0, tmp_path)


# Finger widths

def test_finger_width_without_a_table_fails():
    with pytest.raises(TableError, match=re.escape("no table has 5 um fingers; every device is drawn from fingers "
                                                   "of 2 or 10 um")):
        tables.load("sg13_hv_nmos", "tt", 5.0, FOLDER)


def test_missing_narrow_table_points_to_make_tables(tmp_path):
    shutil.copy(NMOS, tmp_path)
    with pytest.raises(TableError, match=re.escape(f"{table_file(tmp_path, 'sg13_hv_nmos', 'tt', 2.0)} does not "
                                                   "exist (make tables writes it)")):
        tables.load("sg13_hv_nmos", "tt", 2.0, tmp_path)


@pytest.mark.parametrize("width, other", [(2.0, 10.0), (10.0, 2.0)])
def test_table_of_other_fingers_under_the_name_fails(tmp_path, width, other):
    write(table_file(tmp_path, "sg13_hv_nmos", "tt", width),
          one_length(text_lines(table_file(FOLDER, "sg13_hv_nmos", "tt", other))))
    with pytest.raises(TableError, match=re.escape(f"holds sg13_hv_nmos at tt with {other:g} um fingers from "
                                                   f"{kit.KIT}, not sg13_hv_nmos at tt with {width:g} um fingers")):
        tables.load("sg13_hv_nmos", "tt", width, tmp_path)


@pytest.mark.parametrize("device, corner", [("sg13_hv_pmos", "tt"), ("sg13_hv_nmos", "ss_hot")])
def test_table_under_the_wrong_name_fails(tmp_path, device, corner):
    write(table_file(tmp_path, "sg13_hv_nmos", "tt", 10.0),
          one_length(text_lines(table_file(FOLDER, device, corner, 10.0))))
    with pytest.raises(TableError, match=f"holds {device} at {corner} with 10 um fingers"):
        tables.load("sg13_hv_nmos", "tt", 10.0, tmp_path)


# Whole devices

@pytest.mark.parametrize("fingers", [0, -1, 1.5, "3"])
def test_fingers_that_are_not_a_whole_positive_number_fail(nmos, fingers):
    with pytest.raises(TableError, match=re.escape(f"a whole, positive number of fingers, not {fingers}")):
        tables.device(nmos, fingers, **POINT, vgs=VGS)


@pytest.mark.parametrize("table", ["nmos", "narrow"])
def test_device_has_a_part_per_finger_and_one_per_device(request, table):
    table = request.getfixturevalue(table)
    point = tables.lookup(table, **POINT, vgs=VGS)
    one, five = (tables.device(table, fingers, **POINT, vgs=VGS) for fingers in (1, 5))
    assert five["width_um"] == 5 * table.finger_width
    for part in ("cgg", "cgs", "cgd"):
        device_part = point[f"{part}_device"]
        assert device_part > 0
        assert five[part] == pytest.approx(5 * (one[part] - device_part) + device_part, rel=1e-12, abs=0)
        assert one[part] == pytest.approx(point[f"{part}_per_um"] * table.finger_width + device_part,
                                          rel=1e-12, abs=0)
    for name in ("id", "gm", "gds", "sid", "sfl"):
        assert five[name] == pytest.approx(5 * one[name], rel=1e-12, abs=0), name

    # Junctions: an even count has no drain end part and two source end parts
    six = tables.device(table, 6, **POINT, vgs=VGS)
    for part in ("cjd", "cjs"):
        per_finger = point[f"{part}_per_um"] * table.finger_width
        device_part = point[f"{part}_device"]
        assert device_part > 0
        assert one[part] == pytest.approx(per_finger + device_part, rel=1e-12, abs=0)
        assert five[part] == pytest.approx(5 * per_finger + device_part, rel=1e-12, abs=0)
    assert six["cjd"] == pytest.approx(6 * point["cjd_per_um"] * table.finger_width, rel=1e-12, abs=0)
    assert six["cjs"] == pytest.approx(6 * point["cjs_per_um"] * table.finger_width + 2 * point["cjs_device"],
                                       rel=1e-12, abs=0)
    assert one["id"] == pytest.approx(point["id_per_um"] * table.finger_width, rel=1e-12, abs=0)
    assert five["ft_device"] == pytest.approx(five["gm"] / (2 * math.pi * five["cgg"]), rel=1e-12, abs=0)
    assert one["ft_device"] < five["ft_device"] < point["ft"]


# Loading by device, kit and corner

def test_unknown_device_is_named():
    with pytest.raises(kit.KitError, match="has no device sg13_hv_foo"):
        tables.load("sg13_hv_foo", "tt", 10.0, FOLDER)


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="kit nokit is not installed"):
        tables.load("sg13_hv_nmos", "tt", 10.0, FOLDER, kit_name="nokit")


def test_unknown_corner_is_named():
    with pytest.raises(kit.KitError, match="corner fs is not one of tt, ss_hot, ff_cold"):
        tables.load("sg13_hv_nmos", "fs", 10.0, FOLDER)


def test_missing_corner_points_to_make_tables(tmp_path):
    with pytest.raises(TableError, match=re.escape("no table of sg13_hv_nmos at corner tt with 10 um fingers")):
        tables.load("sg13_hv_nmos", "tt", 10.0, tmp_path)


# Command failures

def fails(capsys, *change, folder=FOLDER):
    options = {"--device": "sg13_hv_nmos", "--corner": "tt", "--l": "1u", "--vds": "1.2", "--vsb": "0",
               "--vgs": str(VGS), "--folder": str(folder)} | dict(zip(change[::2], change[1::2]))
    status, out, err = command(capsys, *(word for pair in options.items() for word in pair))
    assert status == 2
    assert not out
    assert err.startswith("gotsa tables: ")
    return err


FAILURES = {
    "unknown device": (("--device", "sg13_hv_foo"), "sg13_hv_foo"),
    "unknown kit": (("--kit", "nokit"), "kit nokit is not installed"),
    "unknown corner": (("--corner", "fs"), "corner fs is not one of"),
    "finger width without a table": (("--finger-width", "5u"), "no table has 5 um fingers"),
    "finger width not a length": (("--finger-width", "2x"), "the finger width = 2x is not a length in um"),
    "L not a length": (("--l", "1x"), "L = 1x is not a length in um"),
    "no fingers": (("--fingers", "0"), "whole, positive number of fingers, not 0"),
    "VGS above the top": (("--vgs", "2.5"), "VGS = 2.5 V is outside the 0 to 2 V"),
    "L outside": (("--l", "20u"), "L = 20 um is outside"),
}


@pytest.mark.parametrize("change, message", FAILURES.values(), ids=FAILURES.keys())
def test_command_fails_with_a_message(capsys, change, message):
    assert message in fails(capsys, *change)


def test_command_fails_on_missing_table(capsys, tmp_path):
    assert "make tables writes it" in fails(capsys, folder=tmp_path)


def test_command_fails_on_garbled_table(capsys, excerpt, tmp_path):
    index = row_index(excerpt)
    path = write(table_file(tmp_path, "sg13_hv_nmos", "tt", 10.0),
                 replace(excerpt, index, with_field(excerpt[index], "cgd_device", "nan")))
    assert f"{path}:{index + 1}: expected 21 finite numbers" in fails(capsys, folder=tmp_path)


def test_command_refuses_fingers_that_are_not_whole(capsys):
    with pytest.raises(SystemExit) as raised:
        command(capsys, "--device", "sg13_hv_nmos", "--corner", "tt", *BIAS, "--vgs", str(VGS), "--fingers", "1.5")
    out, err = capsys.readouterr()
    assert raised.value.code == 2
    assert not out
    assert "--fingers: invalid int value: '1.5'" in err


# Lengths

@pytest.mark.parametrize("text", ["1u", "1um", "1", "1U"])
def test_length_is_read_in_um(text):
    assert tables.parse_length(text) == 1.0


@pytest.mark.parametrize("text", ["1x", "", "um", "1 mm"])
def test_bad_length_fails(text):
    with pytest.raises(TableError, match=re.escape(f"L = {text} is not a length in um")):
        tables.parse_length(text)


def test_bad_finger_width_fails():
    with pytest.raises(TableError, match=re.escape("the finger width = 2x is not a length in um")):
        tables.parse_length("2x", "the finger width")


# Columns that cross zero

def test_pmos_gm_id_is_continuous_where_its_neighbours_cross_zero(pmos):
    # gm/ID of the PMOS at VDS = 3.6 V falls below zero at the first VGS points of L = 0.6 and 1 um
    for length in (0.6, 1.0):
        assert pmos.curve(length, 3.6, 0.0)["gm_id"][0] < 0
    gates = np.arange(0.02, 0.1, 0.001)
    gm_id = np.array([tables.lookup(pmos, 0.8, 3.6, 0.0, vgs=vgs)["gm_id"] for vgs in gates])
    assert gm_id.min() < 0 < gm_id.max()
    assert np.all(np.diff(gm_id) > 0)
    assert np.abs(np.diff(gm_id)).max() < 0.25


def test_current_alone_matches_the_full_lookup():
    table = tables.load("sg13_hv_nmos", "tt", 2.0)
    for vgs in (0.45, 0.6, 0.9):
        full = tables.lookup(table, 5.0, 1.2, 0.4, vgs=vgs)["id_per_um"]
        assert tables.current_per_um(table, 5.0, 1.2, 0.4, vgs) == pytest.approx(full, rel=1e-12)


def test_current_alone_refuses_a_bias_outside_the_tables():
    table = tables.load("sg13_hv_nmos", "tt", 2.0)
    with pytest.raises(tables.TableError):
        tables.current_per_um(table, 20.0, 1.2, 0.0, 0.6)
