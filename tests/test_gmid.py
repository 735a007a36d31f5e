import lzma
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gotsa import cli, gmid, kit, ngspice, table_format, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Grid points simulated again: device, corner, finger width (um), L (um), VDS, VSB, VGS (magnitudes)
POINTS = [
    ("sg13_hv_nmos", "tt", 10.0, 1.0, 1.45, 0.0, 0.6),
    ("sg13_hv_nmos", "ss_hot", 10.0, 5.0, 1.0, 0.4, 0.9),
    ("sg13_hv_nmos", "ff_cold", 10.0, 0.6, 0.05, 0.0, 0.8),
    ("sg13_hv_pmos", "tt", 10.0, 1.0, 1.45, 0.9, 1.2),
    ("sg13_hv_pmos", "ss_hot", 10.0, 3.0, 2.0, 0.0, 1.0),
    ("sg13_hv_pmos", "ff_cold", 10.0, 0.4, 0.3, 0.0, 0.7),
    ("sg13_hv_nmos", "ss_hot", 2.0, 2.0, 0.6, 1.6, 1.3),
    ("sg13_hv_pmos", "ff_cold", 2.0, 10.0, 1.2, 0.4, 1.1),
]


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def table_row(table, length, vds, vsb, vgs):
    curve = table.curve(length, vds, vsb)
    index = round(vgs / table_format.VGS_STEP)
    assert curve["vgs"][index] == pytest.approx(vgs)
    return {name: float(curve[name][index]) for name in table_format.VALUES}


def simulate_point(device, corner_name, width, length, vds, vsb, vgs, row, folder):
    corner = kit.corner(corner_name)
    sign = -1 if device.endswith("pmos") else 1
    step = 1e-3

    # Well above the flicker corner, and well below fT where the model's gate network adds noise
    ft = row["gm_id"] * row["id_per_um"] / (2 * math.pi * row["cgg_per_um"])
    frequency = min(1000 * row["sfl_per_um"] / row["sid_per_um"], ft / 10)
    deck = (CASES / "device_op.sp").read_text().format(
        process=corner.process,
        temp=corner.temp,
        device=device,
        width=width,
        length=length,
        sign=sign,
        vg=sign * vgs,
        vd=sign * vds,
        vb=-sign * vsb,
        vg_low=sign * (vgs - step),
        vg_high=sign * (vgs + step),
        vg_step=sign * step,
        vd_low=sign * (vds - step),
        vd_high=sign * (vds + step),
        vd_step=sign * step,
        noise_frequency=f"{frequency:.6g}",
    )
    return ngspice.run(deck, folder).figures(), float(f"{frequency:.6g}")


def point_id(point):
    return f"{point[0]}-{point[1]}-w{point[2]:g}"


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    """Table row and the direct figures of each point, simulated once."""
    found = {}

    def simulate(point):
        if point not in found:
            device, corner, width, length, vds, vsb, vgs = point
            row = table_row(tables.load(device, corner, width), length, vds, vsb, vgs)
            folder = tmp_path_factory.mktemp(point_id(point))
            found[point] = (row, *simulate_point(device, corner, width, length, vds, vsb, vgs, row, folder))
        return found[point]

    return simulate


@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_table_point_equals_a_second_simulation(point, second_simulation):
    row, measured, _ = second_simulation(point)
    width = point[2]

    # The one-finger device of the deck carries one per-finger part and one per-device part
    table = {
        "drain": row["id_per_um"] * width,
        "gm": row["gm_id"] * row["id_per_um"] * width,
        "gds": row["gds_id"] * row["id_per_um"] * width,
        "cgg": row["cgg_per_um"] * width + row["cgg_device"],
        "cgs": row["cgs_per_um"] * width + row["cgs_device"],
        "cgd": row["cgd_per_um"] * width + row["cgd_device"],
        "vth": row["vth"],
        "vdsat": row["vdsat"],
        "noise_low": row["sfl_per_um"] * width,
    }
    assert table == pytest.approx({name: measured[name] for name in table}, rel=0.01, abs=0)


# The .noise figure also holds the noise of the model's gate and bulk resistances, 4kT R gm^2 with
# R of 75 to 155 ohm for one 10 um finger, which the channel noise sid leaves out
GATE_NETWORK = pytest.mark.xfail(strict=True, reason="known miss, pending row gotsa:known:table_noise: the model's "
                                                     "gate and bulk resistances add 1.8% at this bias, where gm is large")


@pytest.mark.parametrize(
    "point",
    [pytest.param(point, marks=GATE_NETWORK) if point[1:] == ("ff_cold", 10.0, 0.4, 0.3, 0.0, 0.7) else point
     for point in POINTS],
    ids=point_id,
)
def test_channel_noise_equals_noise_analysis(point, second_simulation):
    row, measured, frequency = second_simulation(point)

    # Thermal noise is what is left at the high frequency once flicker noise, with the slope
    # found between 1 and 10 Hz, is taken off
    slope = math.log10(measured["noise_low"] / measured["noise_decade"])
    flicker = measured["noise_low"] / frequency**slope
    assert row["sid_per_um"] == pytest.approx((measured["noise_high"] - flicker) / point[2], rel=0.01, abs=0)


@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_noise_beyond_sid_is_that_of_a_resistance_at_the_gate(point, second_simulation):
    row, measured, frequency = second_simulation(point)
    slope = math.log10(measured["noise_low"] / measured["noise_decade"])
    white = measured["noise_high"] - measured["noise_low"] / frequency**slope
    temp = kit.corner(point[1]).temp + 273.15
    resistance = (white - row["sid_per_um"] * point[2]) / (4 * BOLTZMANN * temp * measured["gm"] ** 2)
    assert 50 <= resistance <= 250


@pytest.mark.parametrize("point", POINTS, ids=point_id)
def test_flicker_slope_is_the_kit_exponent(point, second_simulation):
    _, measured, _ = second_simulation(point)
    slope = math.log10(measured["noise_low"] / measured["noise_decade"])
    assert slope == pytest.approx(kit.flicker_exponent(point[0]), abs=0.01)


@pytest.mark.parametrize("width", table_format.FINGER_WIDTHS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("device", table_format.DEVICES)
def test_weak_inversion_gm_id_stays_below_one_over_thermal_voltage(device, corner, width):
    table = tables.load(device, corner, width)
    bound = 1 / thermal_voltage(table.temp)
    gm_id = table.columns["gm_id"]
    assert np.nanmax(gm_id) <= bound

    # A slope factor of 1.7 or less in saturation, so a table off by 2 shows up too
    saturated = gm_id[:, np.array(table_format.VDS) >= 0.3]
    peaks = np.fmax.reduce(saturated, axis=-1)
    assert np.nanmin(peaks) >= bound / 1.7


def test_tables_reach_the_largest_supply_of_the_specification():
    assert table_format.VOLTAGE_MAX >= max(corner.vdd for corner in kit.corners())


@pytest.mark.parametrize("width", table_format.FINGER_WIDTHS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("device", table_format.DEVICES)
def test_threshold_rises_slower_than_the_reach_of_the_curves(device, corner, width):
    # Curves of higher VSB reach BODY_SLOPE further per volt, so that the lookup can line them up
    table = tables.load(device, corner, width)
    vth = table.columns["vth"]
    steps = np.diff(table_format.VSB)
    rise = np.diff(vth, axis=2) / steps[None, None, :, None]
    assert np.nanmax(rise) < table_format.BODY_SLOPE


def test_one_over_thermal_voltage_by_hand():
    assert 1 / thermal_voltage(27) == pytest.approx(38.66, abs=0.01)


def test_lookup_at_the_m1_point_equals_a_direct_simulation(tmp_path):
    figures = ngspice.run(CASES / "m1_point.sp", tmp_path).figures()
    table = tables.load("sg13_hv_nmos", "tt")
    found = tables.lookup(table, 1.0, 1.6, 0.0, id_per_um=16e-6 / 200)
    assert found["gm_id"] == pytest.approx(figures["gm_id"], rel=0.05, abs=0)
    assert found["vgs"] == pytest.approx(figures["vgs"], abs=0.005)


# The committed subset check

def read_text(path):
    with lzma.open(path, "rt") as stream:
        return stream.read()


def write_text(path, text):
    # The quickest preset; the committed tables take the default
    with lzma.open(path, "wt", preset=0) as stream:
        stream.write(text)


def copy_tables(folder):
    for path in (ROOT / table_format.FOLDER).glob("*.csv.xz"):
        shutil.copy(path, folder)


def rewrite_value(path, length, vds, vsb, vgs, column, factor):
    lines = read_text(path).splitlines(keepends=True)
    index = table_format.COLUMNS.index(column)
    for number, line in enumerate(lines[4:], start=4):
        fields = line.rstrip("\n").split(",")
        if [float(value) for value in fields[:4]] == [length, vds, vsb, vgs]:
            fields[index] = f"{float(fields[index]) * factor:.8g}"
            lines[number] = ",".join(fields) + "\n"
            write_text(path, "".join(lines))
            return
    raise AssertionError("no such row")


@pytest.fixture(scope="module")
def fresh_subset(tmp_path_factory):
    """The CI subset of nmos at tt, swept once for the compare tests."""
    folder = tmp_path_factory.mktemp("subset")
    built = gmid.sweep(["sg13_hv_nmos"], [kit.corner("tt")], lambda device, corner: [(1.0, 10.0)],
                       folder / "tables", runs=folder / "runs")
    return built[0]


def committed_copy(fresh, folder):
    committed = folder / fresh.name
    shutil.copy(ROOT / table_format.FOLDER / fresh.name, committed)
    return committed


@pytest.mark.parametrize("factor, problems", [(1.0009, 0), (1.0011, 1), (0.9989, 1)])
def test_compare_just_inside_and_past_the_tolerance(fresh_subset, tmp_path, factor, problems):
    committed = committed_copy(fresh_subset, tmp_path)
    rewrite_value(committed, 1.0, 1.45, 0.0, 0.7, "gm_id", factor)
    assert len(gmid.compare(fresh_subset, committed)) == problems


@pytest.mark.parametrize("smaller, larger", [(0.7, 0.8), (0.8, 0.7)])
def test_compare_names_the_worst_point_in_either_order(fresh_subset, tmp_path, smaller, larger):
    committed = committed_copy(fresh_subset, tmp_path)
    rewrite_value(committed, 1.0, 1.45, 0.0, smaller, "id_per_um", 1.002)
    rewrite_value(committed, 1.0, 1.45, 0.0, larger, "id_per_um", 1.005)
    problems = gmid.compare(fresh_subset, committed)
    assert len(problems) == 1 and f"VGS = {larger:g} V" in problems[0]


def test_compare_holds_small_capacitances_to_the_curves_cgg(fresh_subset, tmp_path):
    committed = committed_copy(fresh_subset, tmp_path)
    curve = table_format.read_table(committed).curve(1.0, 1.45, 0.0)
    floor = 1e-3 * abs(curve["cgg_per_um"]).max()
    index = int(abs(curve["cgd_per_um"]).argmin())
    value = curve["cgd_per_um"][index]
    vgs = float(curve["vgs"][index])

    rewrite_value(committed, 1.0, 1.45, 0.0, vgs, "cgd_per_um", (value + 0.9 * floor) / value)
    assert gmid.compare(fresh_subset, committed) == []
    rewrite_value(committed, 1.0, 1.45, 0.0, vgs, "cgd_per_um", (value + 1.2 * floor) / (value + 0.9 * floor))
    assert len(gmid.compare(fresh_subset, committed)) == 1


@pytest.mark.parametrize("share, problems", [(0.9, 0), (1.1, 1)])
def test_compare_holds_the_device_parts_to_that_of_cgg(fresh_subset, tmp_path, share, problems):
    committed = committed_copy(fresh_subset, tmp_path)
    curve = table_format.read_table(committed).curve(1.0, 1.45, 0.0)
    index = round(0.7 / table_format.VGS_STEP)
    floor = 1e-3 * abs(curve["cgg_device"][index])
    value = curve["cgs_device"][index]
    rewrite_value(committed, 1.0, 1.45, 0.0, 0.7, "cgs_device", (value + share * floor) / value)
    assert len(gmid.compare(fresh_subset, committed)) == problems


def test_compare_names_a_missing_length_and_other_models(fresh_subset, tmp_path):
    committed = tmp_path / fresh_subset.name
    lines = read_text(ROOT / table_format.FOLDER / fresh_subset.name).splitlines(keepends=True)
    kept = [line for line in lines[4:] if not line.startswith("1,")]
    header = lines[1].replace("models=", "models=0")
    write_text(committed, "".join([lines[0], header, *lines[2:4], *kept]))
    problems = gmid.compare(fresh_subset, committed)
    assert any("no curves at L = 1 um" in line for line in problems)
    assert any("the kit now gives" in line for line in problems)


def test_check_fails_on_a_changed_or_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "RUNS", tmp_path / "runs")
    folder = tmp_path / "committed"
    folder.mkdir()
    copy_tables(folder)
    rewrite_value(folder / "sg13_hv_pmos_ss_hot_w2.csv.xz", 5.0, 2.0, 0.4, 1.5, "id_per_um", 1.01)
    (folder / "sg13_hv_nmos_ff_cold_w10.csv.xz").unlink()

    assert cli.main(["tables", "--check", "--out", str(folder)]) == 1
    output = capsys.readouterr().out
    assert "sg13_hv_pmos_ss_hot_w2.csv.xz: id_per_um at L = 5 um, VDS = 2 V, VSB = 0.4 V, VGS = 1.5 V" in output
    assert "sg13_hv_nmos_ff_cold_w10.csv.xz does not exist" in output
    assert output.rstrip().endswith("differ from the committed tables within 0.1%")


# Sweep set-up and its failures

def test_pmos_deck_drives_negated_voltages():
    deck = gmid.Sweep("sg13_hv_pmos", kit.corner("ss_hot"), 0.4, 10.0).deck()
    assert "Xone d g 0 b sg13_hv_pmos w=10u l=0.4u ng=1" in deck
    assert "Xtwo d g 0 b sg13_hv_pmos w=20u l=0.4u ng=2" in deck
    assert "Xthree d g 0 b sg13_hv_pmos w=30u l=0.4u ng=3" in deck
    assert "alter vb dc=0.4\nalter vd dc=-2\ndc vg 0 -2.25 -0.025" in deck
    assert "alter vb dc=0\nalter vd dc=-0.05\ndc vg 0 -3.6 -0.025" in deck
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 85" in deck


def test_deck_sweeps_every_curve_of_the_region_once():
    deck = gmid.Sweep("sg13_hv_nmos", kit.corner("tt"), 1.0, 2.0).deck()
    assert deck.count("wrdata ") == len(table_format.curves())
    assert "Xone d g 0 b sg13_hv_nmos w=2u l=1u ng=1" in deck


def test_deck_of_held_out_biases_sweeps_up_to_the_lookup_limit():
    deck = gmid.Sweep("sg13_hv_nmos", kit.corner("tt"), 1.2, 10.0, biases=((0.2, 0.33), (2.0, 0.15))).deck()
    assert "alter vb dc=-0.2\nalter vd dc=0.33\ndc vg 0 2 0.025" in deck
    assert "alter vb dc=-2\nalter vd dc=0.15\ndc vg 0 1.6 0.025" in deck


def test_sweep_of_a_device_the_kit_lacks_fails(tmp_path, capsys):
    assert cli.main(["tables", "--device", "sg13_hv_foo", "--out", str(tmp_path)]) == 2
    assert "kit ihp-sg13g2 has no device sg13_hv_foo" in capsys.readouterr().err


def test_sweep_with_kit_nokit_fails(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_sweep_at_an_unknown_corner_fails(tmp_path, capsys):
    assert cli.main(["tables", "--corner", "fs", "--out", str(tmp_path)]) == 2
    assert "corner fs is not one of tt, ss_hot, ff_cold" in capsys.readouterr().err


SAVED = len(gmid.OPERATING_POINT) + 2 * len(gmid.CAPACITANCES) + 2 * len(gmid.JUNCTIONS)
POINTS_OF_CURVE = 81


def write_curve(path, rows):
    names = " ".join(["v(g)"] + [f"x{i}" for i in range(SAVED)])
    path.write_text(names + "\n" + "".join(" ".join(row) + "\n" for row in rows))


def good_row(vgs):
    return [f"{vgs:g}"] + ["1e-6"] * SAVED


def test_read_curve_takes_a_whole_curve(tmp_path):
    write_curve(tmp_path / "curve.txt", [good_row(k * 0.025) for k in range(POINTS_OF_CURVE)])
    assert len(gmid.read_curve(tmp_path / "curve.txt", POINTS_OF_CURVE)) == POINTS_OF_CURVE


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda rows: rows[:-1], "80 VGS points, expected 81"),
        (lambda rows: rows + [rows[-1]], "82 VGS points, expected 81"),
        (lambda rows: rows[:5] + [rows[5][:-1]] + rows[6:], f"expected {SAVED + 1} finite numbers"),
        (lambda rows: rows[:5] + [rows[5][:-1] + ["nan"]] + rows[6:], f"expected {SAVED + 1} finite numbers"),
        (lambda rows: rows[:5] + [rows[5][:-1] + ["1e-6x"]] + rows[6:], "not a row of numbers"),
    ],
)
def test_read_curve_refuses_a_broken_curve(tmp_path, change, message):
    write_curve(tmp_path / "curve.txt", change([good_row(k * 0.025) for k in range(POINTS_OF_CURVE)]))
    with pytest.raises(gmid.SweepError, match=message):
        gmid.read_curve(tmp_path / "curve.txt", POINTS_OF_CURVE)


def test_read_curve_refuses_a_missing_file(tmp_path):
    with pytest.raises(gmid.SweepError, match="was not written"):
        gmid.read_curve(tmp_path / "curve.txt", POINTS_OF_CURVE)


# Row of the table from one operating point

def test_row_splits_each_capacitance_into_finger_and_device_parts():
    sweep = gmid.Sweep("sg13_hv_nmos", kit.corner("tt"), 1.0, 10.0)
    point = dict(zip(gmid.OPERATING_POINT, (2e-6, 5e-5, 1e-7, 0.6, 0.1, 1e-24, 1e-20)))
    one = {"cgg": 10e-15, "cgs": 6e-15, "cgd": 1e-15, "cgsol": 4e-15, "cgdol": 3.5e-15, "lp_cgbov": 0.3e-15,
           "cjd": 2.5e-15, "cjs": 3e-15}
    two = {"cgg": 20e-15, "cgs": 12e-15, "cgd": 2e-15, "cgsol": 6.8e-15, "cgdol": 5.8e-15, "lp_cgbov": 0.3e-15}
    three = {"cjd": 5.1e-15, "cjs": 6.2e-15}
    values = (tuple(point.values()) + tuple(one[name] for name in gmid.CAPACITANCES + gmid.JUNCTIONS)
              + tuple(two[name] for name in gmid.CAPACITANCES) + tuple(three[name] for name in gmid.JUNCTIONS))
    row = dict(zip(table_format.COLUMNS, sweep.row(1.45, 0.0, 0.7, values)))

    # By hand: one finger totals 17.8 fF, two fingers 32.9 fF
    assert row["cgg_per_um"] == pytest.approx(15.1e-15 / 10, rel=1e-9, abs=0)
    assert row["cgg_device"] == pytest.approx(2.7e-15, rel=1e-9, abs=0)
    assert row["cgs_per_um"] == pytest.approx(8.8e-15 / 10, rel=1e-9, abs=0)
    assert row["cgs_device"] == pytest.approx(1.2e-15, rel=1e-9, abs=0)
    assert row["cgd_device"] == pytest.approx(1.2e-15, rel=1e-9, abs=0)
    assert row["id_per_um"] == pytest.approx(2e-7, rel=1e-9, abs=0)
    assert row["gm_id"] == pytest.approx(25.0, rel=1e-9, abs=0)
    assert row["gds_id"] == pytest.approx(0.05, rel=1e-9, abs=0)

    # Junctions between one and three fingers
    assert row["cjd_per_um"] == pytest.approx(1.3e-15 / 10, rel=1e-9, abs=0)
    assert row["cjd_device"] == pytest.approx(1.2e-15, rel=1e-9, abs=0)
    assert row["cjs_per_um"] == pytest.approx(1.6e-15 / 10, rel=1e-9, abs=0)
    assert row["cjs_device"] == pytest.approx(1.4e-15, rel=1e-9, abs=0)
