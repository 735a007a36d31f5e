import math

import numpy as np
import pytest

from gotsa import gmid, kit, ngspice, table_format, tables

# Curves off the grid: every L lies between the grid's lengths, every VDS between its points, and VSB
# either between its points or at 0, where most devices sit. (VSB, VDS) pairs.
OFF_GRID_LENGTHS = (0.5, 0.8, 1.2, 2.5, 4.0, 7.0)
OFF_GRID_BIASES = ((0.0, 0.33), (0.2, 0.22), (0.2, 2.6), (0.65, 0.45), (0.65, 1.9), (1.25, 0.78), (1.25, 1.33),
               (2.0, 0.55), (2.0, 1.1), (0.0, 3.4))

# Points of such a curve that are compared: from weak to strong inversion, below the top of the
# lookup's VGS span, and every other VGS step to keep the run short
GM_ID_LEAST = 3.0
GM_ID_SHARE_OF_PEAK = 0.85
CURRENT_RANGE = (1e-9, 1e-5)
STRIDE = 2

# Bounds for L from 1 um up and below it. gds/ID is held where VDS >= Vdsat + 0.1 V.
JUNCTIONS = {"cjd_per_um": 0.01, "cjs_per_um": 0.01, "cjd_device": 0.01, "cjs_device": 0.01}
BY_GM_ID = {
    "long": {"id_per_um": 0.04, "sid_per_um": 0.04, "cgg_per_um": 0.01, "vdsat": 0.01, "gds_id": 0.10} | JUNCTIONS,
    "short": {"id_per_um": 0.06, "sid_per_um": 0.06, "cgg_per_um": 0.01, "vdsat": 0.01, "gds_id": 0.10} | JUNCTIONS,
}
BY_CURRENT = {
    "long": {"vgs": 0.005, "gm_id": 0.04, "sid_per_um": 0.04, "cgg_per_um": 0.01, "vdsat": 0.01, "gds_id": 0.10}
    | JUNCTIONS,
    "short": {"vgs": 0.015, "gm_id": 0.06, "sid_per_um": 0.06, "cgg_per_um": 0.01, "vdsat": 0.01, "gds_id": 0.10}
    | JUNCTIONS,
}
# Given VGS, the error in ID/W as the gate voltage that would make it up, (ln ratio)/(gm/ID)
BY_VGS = {"long": {"vgs": 0.005} | JUNCTIONS, "short": {"vgs": 0.015} | JUNCTIONS}

TABLES = [(device, corner, width) for device in table_format.DEVICES for corner in ("tt", "ss_hot", "ff_cold")
          for width in table_format.FINGER_WIDTHS]


def table_id(case):
    device, corner, width = case
    return f"{device}-{corner}-w{width:g}"


@pytest.fixture(scope="module")
def off_grid(tmp_path_factory):
    """Every curve off the grid of every table, swept once."""
    folder = tmp_path_factory.mktemp("off_grid")
    sweeps = [gmid.Sweep(device, kit.corner(corner), length, width, biases=OFF_GRID_BIASES)
              for device, corner, width in TABLES for length in OFF_GRID_LENGTHS]

    def task(sweep):
        ngspice.run(sweep.deck(), folder / sweep.name)
        return sweep.rows(folder / sweep.name)

    results = ngspice.run_all([lambda sweep=sweep: task(sweep) for sweep in sweeps])
    found = {}
    for sweep, rows in zip(sweeps, results):
        found.setdefault((sweep.device, sweep.corner.name, sweep.finger_width), []).extend(rows)
    return {key: np.array(rows) for key, rows in found.items()}


def compared_points(rows):
    """(group, L, VDS, VSB, simulated columns) of every compared point."""
    columns = {name: index for index, name in enumerate(table_format.COLUMNS)}
    for length, vds, vsb in sorted({tuple(row[:3]) for row in rows}):
        curve = rows[(rows[:, 0] == length) & (rows[:, 1] == vds) & (rows[:, 2] == vsb)]
        curve = curve[np.argsort(curve[:, 3])]
        peak = int(np.argmax(curve[:, columns["gm_id"]]))
        for row in curve[peak + 1 :: STRIDE]:
            point = {name: row[index] for name, index in columns.items()}
            if not GM_ID_LEAST <= point["gm_id"] <= GM_ID_SHARE_OF_PEAK * curve[peak, columns["gm_id"]]:
                continue
            if not CURRENT_RANGE[0] <= point["id_per_um"] <= CURRENT_RANGE[1]:
                continue

            # Within a step of the top the lookup's own VGS may land just past it, where it refuses
            if point["vgs"] > table_format.vgs_top(vds, vsb) - table_format.VGS_STEP:
                continue
            yield ("short" if length < 1 else "long"), length, vds, vsb, point


def worst_errors(table, rows, given, bounds):
    """Worst error of each bounded column in each length group, with the point where it occurs."""
    worst = {(group, name): (0.0, None) for group in bounds for name in bounds[group]}
    for group, length, vds, vsb, point in compared_points(rows):
        found = tables.lookup(table, length, vds, vsb, **{given: point[given]})
        errors = {}
        for name in bounds[group]:
            if name == "vgs" and given == "vgs":
                errors[name] = abs(math.log(found["id_per_um"] / point["id_per_um"])) / point["gm_id"]
            elif name == "vgs":
                errors[name] = abs(found["vgs"] - point["vgs"])
            elif name == "gds_id" and vds < point["vdsat"] + 0.1:
                continue
            else:
                errors[name] = abs(found[name] / point[name] - 1)
        for name, error in errors.items():
            if error > worst[(group, name)][0]:
                worst[(group, name)] = (error, f"L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, "
                                               f"VGS = {point['vgs']:g} V")
    return worst


def misses(worst, bounds):
    return [f"{name} off by {error:.3g} ({group} L, {where})" for (group, name), (error, where) in worst.items()
            if error > bounds[group][name]]


# Known misses, all at L = 0.8 um between the grid's 0.6 and 1 um, listed in signoff/pending
SHORT = "known miss, pending row gotsa:known:table_short_length: "
KNOWN = {
    ("gm_id", "sg13_hv_nmos", "ff_cold", 2.0): SHORT + "ID/W and noise 6.2% at VSB 2 V, Vdsat 1.6%",
    ("id_per_um", "sg13_hv_nmos", "ff_cold", 2.0): SHORT + "Cgg 1.4% and Vdsat 2.2% at VSB 2 V",
    ("id_per_um", "sg13_hv_nmos", "tt", 2.0): SHORT + "Vdsat 1.4% at VDS 0.22 V",
    ("id_per_um", "sg13_hv_nmos", "ss_hot", 2.0): SHORT + "Vdsat 1.2% at VDS 0.22 V",
    ("id_per_um", "sg13_hv_nmos", "ss_hot", 10.0): SHORT + "Vdsat 1.01% at VDS 0.22 V",
}


def cases(mode):
    return [pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=KNOWN[(mode, *case)]))
            if (mode, *case) in KNOWN else case for case in TABLES]


@pytest.mark.parametrize("case", cases("gm_id"), ids=table_id)
def test_lookup_by_gm_id_between_grid_points(off_grid, case):
    table = tables.load(*case)
    assert misses(worst_errors(table, off_grid[case], "gm_id", BY_GM_ID), BY_GM_ID) == []


@pytest.mark.parametrize("case", cases("id_per_um"), ids=table_id)
def test_lookup_by_current_between_grid_points(off_grid, case):
    table = tables.load(*case)
    assert misses(worst_errors(table, off_grid[case], "id_per_um", BY_CURRENT), BY_CURRENT) == []


@pytest.mark.parametrize("case", cases("vgs"), ids=table_id)
def test_lookup_by_vgs_between_grid_points(off_grid, case):
    table = tables.load(*case)
    assert misses(worst_errors(table, off_grid[case], "vgs", BY_VGS), BY_VGS) == []


# The measure of error itself

def test_misses_name_a_bound_just_past_and_not_one_just_inside():
    bounds = {"long": {"id_per_um": 0.04}}
    assert misses({("long", "id_per_um"): (0.0401, "here")}, bounds) == ["id_per_um off by 0.0401 (long L, here)"]
    assert misses({("long", "id_per_um"): (0.0399, "here")}, bounds) == []


def curve_rows(gm_ids, vdsat=0.3):
    names = table_format.COLUMNS
    rows = []
    for k, gm_id in enumerate(gm_ids):
        row = dict.fromkeys(names, 1.0) | {"l_um": 1.2, "vds": 0.33, "vsb": 0.0, "vgs": k * 0.025, "gm_id": gm_id,
                                           "id_per_um": 1e-7, "vdsat": vdsat, "gds_id": 2.0}
        rows.append([row[name] for name in names])
    return np.array(rows)


def test_compared_points_run_from_the_peak_down_to_three_per_volt():
    kept = [point["gm_id"] for *_, point in compared_points(curve_rows((20.0, 30.0, 25.0, 12.0, 2.5)))]

    # Above the peak of 30 /V, every other step: 25 /V passes, 2.5 /V is below 3 /V
    assert kept == [25.0]


@pytest.mark.parametrize("vdsat, counted", [(0.22, True), (0.24, False)])
def test_gds_is_compared_only_in_saturation(monkeypatch, vdsat, counted):
    # VDS is 0.33 V, so saturation begins at Vdsat = 0.23 V
    monkeypatch.setattr(tables, "lookup", lambda *args, **given: {"gds_id": 3.0, "vgs": 0.05, "gm_id": 25.0})
    rows = curve_rows((20.0, 30.0, 25.0, 12.0), vdsat=vdsat)
    worst = worst_errors(None, rows, "gm_id", {"long": {"gds_id": 0.1}})
    assert worst[("long", "gds_id")][0] == (pytest.approx(0.5, rel=1e-12, abs=0) if counted else 0.0)
