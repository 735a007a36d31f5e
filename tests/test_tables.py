import copy
import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from gotsa import cli, gmid, kit, tables
from gotsa.gmid import COLUMNS, table_file
from gotsa.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "cases" / "gmid"
NMOS = table_file(FOLDER, "sg13_hv_nmos", "tt")

# Grid point that most tests start from
POINT = {"l": 1.0, "vds": 1.5, "vsb": 0.0}
VGS = 0.7
ROW = "1,1.5,0,0.7,"
BIAS = ["--l", "1u", "--vds", "1.5", "--vsb", "0"]
CHECKED = ("id_per_um", "gm_id", "cgg_per_um", "vdsat")


@pytest.fixture(scope="module")
def nmos():
    return tables.load("sg13_hv_nmos", "tt", FOLDER)


@pytest.fixture(scope="module")
def pmos():
    return tables.load("sg13_hv_pmos", "tt", FOLDER)


@pytest.fixture(scope="module")
def lines():
    return NMOS.read_text().splitlines()


@pytest.fixture(scope="module")
def rows(lines):
    found = {}
    for line in lines[4:]:
        values = [float(value) for value in line.split(",")]
        found[tuple(values[:4])] = dict(zip(COLUMNS, values))
    return found


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def replace(lines, index, line):
    return lines[:index] + [line] + lines[index + 1:]


def row_index(lines):
    return next(number for number, line in enumerate(lines) if line.startswith(ROW))


def curve(table):
    return table.curves[tuple(POINT.values())]


def command(capsys, *options):
    status = cli.main(["tables", "lookup", *options])
    out, err = capsys.readouterr()
    return status, out, err


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# Grid point

def test_grid_point_gives_its_row(nmos, rows):
    result = tables.lookup(nmos, **POINT, vgs=VGS)
    row = rows[(*POINT.values(), VGS)]
    for name in tables.PRINTED:
        # fT is worked out again from the other columns, which are rounded to five digits
        assert result[name] == pytest.approx(row[name], rel=1e-4 if name == "ft" else 1e-12, abs=0), name


def test_command_prints_the_grid_point(rows):
    done = subprocess.run(
        [sys.executable, "-m", "gotsa", "tables", "lookup", "--device", "sg13_hv_nmos", "--corner", "tt", *BIAS,
         "--vgs", "0.7"],
        capture_output=True,
        text=True,
        cwd=ROOT,
    )
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    for name in CHECKED:
        assert values[name] == pytest.approx(rows[(*POINT.values(), VGS)][name], rel=1e-9, abs=0)


@pytest.mark.parametrize("option, name", [("--gm-id", "gm_id"), ("--id-per-um", "id_per_um")])
def test_command_round_trip_gives_back_vgs(capsys, option, name):
    arguments = ["--device", "sg13_hv_nmos", "--corner", "tt", *BIAS, "--folder", str(FOLDER)]
    _, out, _ = command(capsys, *arguments, "--vgs", str(VGS))
    status, out, _ = command(capsys, *arguments, option, str(printed(out)[name]))
    assert status == 0
    assert printed(out)["vgs"] == pytest.approx(VGS, abs=0.003)


# Between grid points

BETWEEN = {
    "L 1 to 1.5": ((1.2, 1.5, 0.0), (1.0, 1.5, 0.0), (1.5, 1.5, 0.0)),
    "L 0.45 to 0.6": ((0.5, 1.5, 0.0), (0.45, 1.5, 0.0), (0.6, 1.5, 0.0)),
    "VDS 1 to 1.5": ((1.0, 1.25, 0.0), (1.0, 1.0, 0.0), (1.0, 1.5, 0.0)),
    "VSB 0 to 0.55": ((1.0, 1.5, 0.3), (1.0, 1.5, 0.0), (1.0, 1.5, 0.55)),
}


@pytest.mark.parametrize("name", CHECKED)
@pytest.mark.parametrize("bias, low, high", BETWEEN.values(), ids=BETWEEN.keys())
def test_value_lies_between_its_neighbours(nmos, rows, bias, low, high, name):
    value = tables.lookup(nmos, *bias, vgs=VGS)[name]
    least, most = sorted((rows[(*low, VGS)][name], rows[(*high, VGS)][name]))
    assert least <= value <= most


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_row_order_does_not_change_the_lookup(nmos, lines, tmp_path, order):
    data = lines[4:][::-1] if order == "reversed" else random.Random(7).sample(lines[4:], len(lines) - 4)
    copy = tables.read_table(write(tmp_path / "table.csv", lines[:4] + data))
    for bias, _, _ in BETWEEN.values():
        assert tables.lookup(copy, *bias, vgs=VGS) == tables.lookup(nmos, *bias, vgs=VGS)
        assert tables.lookup(copy, *bias, gm_id=12.0) == tables.lookup(nmos, *bias, gm_id=12.0)


# Interpolation scheme by hand

def test_geometric_midpoint_in_l_gives_geometric_mean(nmos, rows):
    value = tables.lookup(nmos, math.sqrt(1.0 * 1.5), 1.5, 0.0, vgs=VGS)["id_per_um"]
    expected = math.sqrt(rows[(1.0, 1.5, 0.0, VGS)]["id_per_um"] * rows[(1.5, 1.5, 0.0, VGS)]["id_per_um"])
    assert value == pytest.approx(expected, rel=1e-9, abs=0)


def test_vds_midpoint_gives_geometric_mean(nmos, rows):
    value = tables.lookup(nmos, 1.0, 1.25, 0.0, vgs=VGS)["id_per_um"]
    expected = math.sqrt(rows[(1.0, 1.0, 0.0, VGS)]["id_per_um"] * rows[(1.0, 1.5, 0.0, VGS)]["id_per_um"])
    assert value == pytest.approx(expected, rel=1e-9, abs=0)


# Limits of the table

def bias(**change):
    given = {**POINT, "vgs": VGS, **change}
    if "gm_id" in change or "id_per_um" in change:
        del given["vgs"]
    return given


OUTSIDE = {
    "L below the least": (lambda table: {"l": table.lengths[0] - 0.001}, "L = 0.449 um"),
    "L above 10": (lambda table: {"l": 10.01}, "L = 10.01 um"),
    "VDS above the grid": (lambda table: {"vds": table.vds[-1] + 0.01}, "VDS = 3.31 V"),
    "VSB 0.56": (lambda table: {"vsb": 0.56}, "VSB = 0.56 V"),
    "VGS 3.31": (lambda table: {"vgs": 3.31}, "VGS = 3.31 V"),
    "VGS -0.01": (lambda table: {"vgs": -0.01}, "VGS = -0.01 V"),
    "gm/ID above the peak": (lambda table: {"gm_id": curve(table)["gm_id"].max() * 1.001}, "gm/ID"),
    "ID/W above the largest": (lambda table: {"id_per_um": curve(table)["id_per_um"].max() * 1.001}, "ID/W"),
}

AT = {
    "least L": lambda table: {"l": table.lengths[0]},
    "L 10": lambda table: {"l": 10.0},
    "top VDS": lambda table: {"vds": table.vds[-1]},
    "VSB 0.55": lambda table: {"vsb": 0.55},
    "VGS 3.3": lambda table: {"vgs": 3.3},
    "VGS 0": lambda table: {"vgs": 0.0},
    "gm/ID peak": lambda table: {"gm_id": curve(table)["gm_id"].max()},
    "largest ID/W": lambda table: {"id_per_um": curve(table)["id_per_um"].max()},
}


@pytest.mark.parametrize("change, message", OUTSIDE.values(), ids=OUTSIDE.keys())
def test_just_outside_a_limit_fails(nmos, change, message):
    with pytest.raises(TableError, match=re.escape(message)):
        tables.lookup(nmos, **bias(**change(nmos)))


@pytest.mark.parametrize("change", AT.values(), ids=AT.keys())
def test_at_a_limit_succeeds(nmos, change):
    given = change(nmos)
    result = tables.lookup(nmos, **bias(**given))
    name, value = next(iter(given.items()))
    if name in result:
        assert result[name] == pytest.approx(value, rel=1e-12, abs=0)


# Given quantity

def test_no_given_quantity_fails(nmos):
    with pytest.raises(TableError, match="exactly one"):
        tables.lookup(nmos, **POINT)


def test_two_given_quantities_fail(nmos):
    with pytest.raises(TableError, match="exactly one"):
        tables.lookup(nmos, **POINT, vgs=VGS, gm_id=12.0)


# Garbled tables

GARBLED = {
    "wrong first line": (lambda lines, index: replace(lines, 0, "# hand-made table"), ":1: not a table"),
    "no corner": (lambda lines, index: replace(lines, 1, lines[1].replace(" corner=tt", "")),
                  ":2: header lacks corner"),
    "wrong columns": (lambda lines, index: replace(lines, 3, lines[3].replace("gm_id,gds_id", "gds_id,gm_id")),
                      ":4: columns are not"),
    "not a number": (lambda lines, index: replace(lines, index, lines[index].replace(",13.775,", ",n/a,")),
                     ":{line}: not a row of numbers"),
    "field too few": (lambda lines, index: replace(lines, index, lines[index].rsplit(",", 1)[0]),
                      ":{line}: expected 15 finite numbers, found 14"),
    "NaN": (lambda lines, index: replace(lines, index, lines[index].replace(",13.775,", ",nan,")),
            ":{line}: expected 15 finite numbers"),
    "VGS point deleted": (lambda lines, index: lines[:index] + lines[index + 1:],
                          "132 of 133 VGS points at L = 1 um, VDS = 1.5 V, VSB = 0 V"),
    "VGS point repeated": (lambda lines, index: replace(lines, index + 1, lines[index]),
                           "VGS repeats at L = 1 um, VDS = 1.5 V, VSB = 0 V"),
    "empty": (lambda lines, index: [], ":1: not a table"),
}


@pytest.mark.parametrize("edit, message", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_table_fails(lines, tmp_path, edit, message):
    index = row_index(lines)
    path = write(tmp_path / "table.csv", edit(lines, index))
    with pytest.raises(TableError, match=re.escape(message.format(line=index + 1))):
        tables.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        tables.read_table(tmp_path / "table.csv")


def test_table_without_a_length_fails(lines, tmp_path):
    write(table_file(tmp_path, "sg13_hv_nmos", "tt"), [line for line in lines if not line.startswith("10,")])
    with pytest.raises(TableError, match="lacks L = 10 um"):
        tables.load("sg13_hv_nmos", "tt", tmp_path)


def test_table_with_a_length_off_the_grid_fails(nmos, lines, tmp_path):
    write(table_file(tmp_path, "sg13_hv_nmos", "tt"),
          lines + [line.replace("10,", "9,", 1) for line in lines if line.startswith("10,")])
    with pytest.raises(TableError, match="L = 9 um is not on the sweep's grid"):
        tables.load("sg13_hv_nmos", "tt", tmp_path)


def test_table_without_a_vds_fails(lines, tmp_path):
    path = write(tmp_path / "table.csv", lines[:4] + [line for line in lines[4:] if line.split(",")[1] != "3.3"])
    with pytest.raises(TableError, match="VDS takes"):
        tables.read_table(path)


def test_row_off_the_vgs_grid_fails(lines, tmp_path):
    index = row_index(lines)
    path = write(tmp_path / "table.csv", replace(lines, index, lines[index].replace(ROW, "1,1.5,0,0.71,")))
    with pytest.raises(TableError, match="off the sweep's 25 mV grid at L = 1 um, VDS = 1.5 V, VSB = 0 V"):
        tables.read_table(path)


def test_current_that_is_not_positive_fails(lines, tmp_path):
    index = row_index(lines)
    fields = lines[index].split(",")
    fields[COLUMNS.index("id_per_um")] = "0"
    path = write(tmp_path / "table.csv", replace(lines, index, ",".join(fields)))
    with pytest.raises(TableError, match="id_per_um is not positive everywhere"):
        tables.read_table(path)


# Loading by device and corner

def test_unknown_device_is_named():
    with pytest.raises(kit.KitError, match="sg13_hv_foo"):
        tables.load("sg13_hv_foo", "tt", FOLDER)


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="nokit"):
        tables.load("sg13_hv_nmos", "tt", FOLDER, kit_name="nokit")


def test_unknown_corner_is_named():
    with pytest.raises(kit.KitError, match="fs"):
        tables.load("sg13_hv_nmos", "fs", FOLDER)


def test_missing_corner_points_to_make_tables(tmp_path):
    with pytest.raises(TableError, match="make tables writes it"):
        tables.load("sg13_hv_nmos", "tt", tmp_path)


@pytest.mark.parametrize("device, corner", [("sg13_hv_pmos", "tt"), ("sg13_hv_nmos", "ss_hot")])
def test_table_under_the_wrong_name_fails(tmp_path, device, corner):
    shutil.copy(table_file(FOLDER, device, corner), table_file(tmp_path, "sg13_hv_nmos", "tt"))
    with pytest.raises(TableError, match=f"holds {device} at {corner}"):
        tables.load("sg13_hv_nmos", "tt", tmp_path)


# Command failures

def fails(capsys, folder, device="sg13_hv_nmos", kit_name=kit.KIT):
    status, out, err = command(capsys, "--device", device, "--corner", "tt", *BIAS, "--vgs", str(VGS),
                               "--folder", str(folder), "--kit", kit_name)
    assert status == 2
    assert not out
    return err


def test_command_fails_on_unknown_device(capsys):
    assert "sg13_hv_foo" in fails(capsys, FOLDER, device="sg13_hv_foo")


def test_command_fails_on_unknown_kit(capsys):
    assert "nokit" in fails(capsys, FOLDER, kit_name="nokit")


def test_command_fails_on_missing_corner(capsys, tmp_path):
    assert "make tables writes it" in fails(capsys, tmp_path)


def test_command_fails_on_garbled_table(capsys, lines, tmp_path):
    index = row_index(lines)
    garbled = replace(lines, index, lines[index].replace(",13.775,", ",nan,"))
    path = write(table_file(tmp_path, "sg13_hv_nmos", "tt"), garbled)
    assert f"{path}:{index + 1}:" in fails(capsys, tmp_path)


# Lengths

@pytest.mark.parametrize("text", ["1u", "1um", "1"])
def test_length_is_read_in_um(text):
    assert tables.parse_length(text) == 1.0


@pytest.mark.parametrize("text", ["1x", ""])
def test_bad_length_fails(text):
    with pytest.raises(TableError, match="not a length"):
        tables.parse_length(text)


# Columns that cross zero

def test_pmos_gm_id_is_continuous_where_a_neighbour_crosses_zero(pmos):
    # gm/ID of the PMOS at L = 1 um, VDS = 3.3 V goes from negative to positive between the first two VGS points
    crossing = pmos.curves[(1.0, 3.3, 0.0)]
    vgs, gm_id = crossing["vgs"][:2], crossing["gm_id"][:2]
    zero = vgs[0] - gm_id[0] * (vgs[1] - vgs[0]) / (gm_id[1] - gm_id[0])
    below, above = (tables.lookup(pmos, 0.8, 3.3, 0.0, vgs=zero + step)["gm_id"] for step in (-1e-6, 1e-6))
    assert above == pytest.approx(below, abs=0.01)


# Interpolation in L against sweeps at lengths the tables lack

HELD_OUT = (0.5, 0.8, 1.2, 2.5, 4.0, 7.0)

# Worst error over weak to strong inversion (gm/ID from 0.85 of its peak down to 3 /V, ID/W up to 10 uA/um)
# at VDS 0.3 and 1.5 V and both VSB, as (column, L below 1 um, L from 1 um up)
BY_GM_ID = [("id_per_um", 0.06, 0.04), ("cgg_per_um", 0.01, 0.01), ("vdsat", 0.01, 0.01), ("sid_per_um", 0.06, 0.04)]
BY_VGS = [("id_per_um", 0.40, 0.04), ("cgg_per_um", 0.04, 0.01)]


@pytest.fixture(scope="module", params=["tt", "ff_cold"])
def held_out(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"held_out_{request.param}")
    built = gmid.sweep(gmid.DEVICES, [kit.corner(request.param)], lambda device, corner: HELD_OUT,
                       folder / "tables", runs=folder / "runs")
    held = [tables.read_table(path) for path in built]
    return [(table, tables.load(table.device, request.param, FOLDER)) for table in held]


def worst_errors(held, table, given, columns):
    worst = dict.fromkeys(columns, (0.0, None))
    for (length, vds, vsb), curve in held.curves.items():
        if vds not in (0.3, 1.5):
            continue
        peak = int(numpy.argmax(curve["gm_id"]))
        for index in range(peak + 1, len(curve["vgs"])):
            gm_id, current = curve["gm_id"][index], curve["id_per_um"][index]
            if not 3 <= gm_id <= 0.85 * curve["gm_id"][peak] or not 1e-9 <= current <= 1e-5:
                continue
            found = tables.lookup(table, length, vds, vsb, **{given: curve[given][index]})
            for column in columns:
                error = abs(found[column] / curve[column][index] - 1)
                if error > worst[column][0]:
                    worst[column] = (error, length)
    return worst


@pytest.mark.parametrize("given, bounds", [("gm_id", BY_GM_ID), ("vgs", BY_VGS)])
def test_interpolation_at_held_out_lengths(held_out, given, bounds):
    for held, table in held_out:
        for length_group in (lambda l: l < 1, lambda l: l >= 1):
            subset = copy.copy(held)
            subset.curves = {key: curve for key, curve in held.curves.items() if length_group(key[0])}
            worst = worst_errors(subset, table, given, [column for column, _, _ in bounds])
            for column, short, long in bounds:
                error, length = worst[column]
                bound = short if length is not None and length < 1 else long
                assert error <= bound, f"{held.device} {held.corner} {column} off by {error:.1%} at L = {length} um"
