import lzma
import math
import re
from pathlib import Path

import pytest

from gotsa import enc, kit, loop, operating, sizer, sizes
from gotsa.kit import KitError
from gotsa.loop import LoopError
from gotsa.sizer import SizerError
from gotsa.sizes import Capacitor, Mos, Resistor, SizesError
from gotsa.table_format import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizer"
TABLES = ROOT / "tests" / "cases" / "gmid"
CORNERS = ("tt", "ss_hot", "ff_cold")


def fake_loop(pm_deg):
    return loop.Loop(pm_deg, 1e6, dict.fromkeys(loop.POLES, 1e6))


def fake_point(corner="tt", m6_id=12e-6, m1_cgg=0.3e-12):
    """A point with only what the edge model reads."""
    devices = {"M1": {"cgg": m1_cgg}, "M6": {"id": m6_id, "cjd": 0.0, "cgd": 0.0}, "M7": {"cjd": 0.0, "cgd": 0.0}}
    return operating.Point(kit.corner(corner), nodes={"in": 0.58}, devices=devices)


def edge_cells(cm_units=10):
    return {"csa_amp": {"CM": sizer.cm_capacitor(cm_units), "M6": Mos(sizer.PMOS, 24.0, 2.0, 12, 12e-6)}}


# Acceptance at the margin

@pytest.fixture
def margins_by_cm(monkeypatch):
    """sizer.margins replaced by a table of the least margin against the units of Cm."""
    least = {}

    def margins(cells, points, spec, rf_values):
        pm_deg = least[cells["csa_amp"]["CM"].units]
        return {("tt", 2e-12): fake_loop(pm_deg + 15.0), ("ss_hot", 0.2e-12): fake_loop(pm_deg),
                ("ff_cold", 0.2e-12): fake_loop(pm_deg + 4.0)}

    monkeypatch.setattr(sizer, "margins", margins)
    return least


def test_compensation_takes_the_first_cm_at_62_1_deg(margins_by_cm):
    margins_by_cm.update({units: 61.9 if units < 4 else 62.1 for units in sizer.CM_UNITS})
    cells, results = sizer.compensation({"csa_amp": {}}, {}, sizer.Specification(), {})
    assert cells["csa_amp"]["CM"].units == 4
    assert results[loop.worst(results)].pm_deg == 62.1


def test_compensation_refuses_61_9_deg(margins_by_cm):
    margins_by_cm.update(dict.fromkeys(sizer.CM_UNITS, 61.9))
    with pytest.raises(SizerError, match="no Cm of up to 12 units holds 62 degrees"):
        sizer.compensation({"csa_amp": {}}, {}, sizer.Specification(), {})


@pytest.mark.parametrize("pm_deg, taken", [(61.9, False), (62.1, True)])
def test_holds_at_the_sizer_margin(pm_deg, taken):
    assert loop.holds(pm_deg, sizer.Specification().least_margin) is taken


# The worst corner in any order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_loop_in_either_order(order):
    results = {("tt", 0.2e-12): fake_loop(74.0), ("ss_hot", 2e-12): fake_loop(63.0),
               ("ff_cold", 0.2e-12): fake_loop(66.5), ("tt", 2e-12): fake_loop(80.0)}
    assert loop.worst(dict(list(results.items())[::order])) == ("ss_hot", 2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_current_takes_the_largest_need_in_either_order(order):
    spec, cells = sizer.Specification(), edge_cells()
    points = {"tt": fake_point("tt"), "ss_hot": fake_point("ss_hot", m6_id=10e-6),
              "ff_cold": fake_point("ff_cold", m6_id=13e-6, m1_cgg=0.35e-12)}
    needs = {name: sizer.edge_current(cells, {name: point}, spec) for name, point in points.items()}
    assert needs["ss_hot"] > max(needs["tt"], needs["ff_cold"])

    shuffled = dict(list(points.items())[::order])
    assert sizer.edge_current(cells, shuffled, spec) == needs["ss_hot"]


# Missing and garbled inputs

def garbled_tables(folder, victim):
    """The test tables in folder, with one value of victim replaced by text."""
    folder.mkdir()
    for path in TABLES.glob("*.csv.xz"):
        if path.name != victim:
            (folder / path.name).symlink_to(path)
    with lzma.open(TABLES / victim, "rt") as stream:
        lines = stream.read().split("\n")
    fields = lines[10].split(",")
    fields[5] = "garbled"
    lines[10] = ",".join(fields)
    with lzma.open(folder / victim, "wt", preset=0) as stream:
        stream.write("\n".join(lines))
    return folder / victim


def quiet(*words):
    pass


def test_missing_tables_folder_is_named(tmp_path):
    folder = tmp_path / "tables"
    with pytest.raises((TableError, SizerError), match=re.escape(str(folder / "sg13_hv_nmos_tt_w10.csv.xz"))):
        sizer.size(folder=str(folder), log=quiet)


def test_garbled_table_is_named(tmp_path):
    path = garbled_tables(tmp_path / "tables", "sg13_hv_nmos_tt_w10.csv.xz")
    with pytest.raises((TableError, SizerError), match=re.escape(f"{path}:11: not a row of numbers")):
        sizer.size(folder=str(path.parent), log=quiet)


def test_garbled_corner_table_is_named(tmp_path):
    path = garbled_tables(tmp_path / "tables", "sg13_hv_pmos_ss_hot_w2.csv.xz")
    with pytest.raises((TableError, SizerError), match=re.escape(f"{path}:11: not a row of numbers")):
        sizer.size(folder=str(path.parent), log=quiet)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        sizer.size(kit_name="nokit", log=quiet)


@pytest.mark.parametrize("cdet", [0.0, -1e-12])
def test_bad_cdet_is_refused_by_the_specification(cdet):
    with pytest.raises(SizerError, match="cdet must be a positive number"):
        sizer.Specification(cdet=cdet)
    with pytest.raises(SizerError, match="Cdet of the loop row must be positive"):
        sizer.Specification(margin_cdet=(0.2e-12, cdet))


@pytest.mark.parametrize("cdet", [0.0, -1e-12])
def test_bad_cdet_is_refused_by_the_loop(cdet):
    figures = {"gm": 1e-4, "gds": 1e-6, "cgg": 1e-13, "cgs": 6e-14, "cgd": 1e-14, "cjd": 2e-15, "cjs": 2e-15}
    devices = {name: dict(figures) for name in loop.DEVICES}
    passives = {"cm": 0.5e-12, "rm": 20e3, "cf": 200e-15, "rf": 35e6, "c1": 1.8e-12}
    loop.Network(devices, 1e-12, **passives)
    with pytest.raises(LoopError, match="Cdet must be a positive number of farads"):
        loop.Network(devices, cdet, **passives)


# Operating point of the committed sizes

@pytest.fixture(scope="module")
def committed():
    cells = sizes.load()
    currents = sizer.design_currents(cells)
    return cells, {name: operating.solve(cells, currents, name) for name in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_device_has_headroom(committed, corner):
    cells, points = committed
    point = points[corner]
    expected = {name for cell in ("csa_input", "csa_amp") for name, element in cells[cell].items()
                if isinstance(element, Mos)}
    assert set(point.devices) == expected
    short = {name: round(point.headroom(name), 3) for name in expected if point.headroom(name) < sizer.HEADROOM}
    assert not short


def test_m1_current_follows_the_mirror(committed):
    cells, points = committed
    amp, devices = cells["csa_amp"], points["tt"].devices

    # M3 sits at a lower VSD than the diode M2, so M1 runs a little off the finger ratio
    mirrored = devices["M5"]["id"] * amp["M2"].fingers / amp["M3"].fingers
    assert devices["M1"]["id"] == pytest.approx(mirrored, rel=0.03)


# The sizes file

def test_dump_then_load_gives_the_same_elements(tmp_path):
    cells = {
        "csa_amp": {"M5": Mos(sizer.NMOS, 2.0, 10.0, 1, 8e-6 / 3), "CM": Capacitor(5.0, 5.0, 10),
                    "RM": Resistor(0.5, 98.19, 1)},
        "csa_feedback": {"CF": Capacitor(3.94, 3.94, 8), "MR": Mos(sizer.NMOS, 90.0, 10.0, 9, 4.4e-8)},
        "csa_bias": {"RC": Resistor(0.5, 99.54, 21)},
    }
    path = sizes.dump(cells, tmp_path / "sizes.toml")
    assert sizes.load(path) == cells


@pytest.mark.parametrize("case, words", [("unknown_kind", "has no known kind"), ("missing_field", "width"),
                                         ("bad_toml", "can't read")])
def test_bad_sizes_file_is_named(case, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(SizesError, match=re.escape(str(path))) as refused:
        sizes.load(path)
    assert words in str(refused.value)


def test_resistor_segments_in_series():
    lines = Resistor(0.5, 40.0, 3).spice("RM", "m", "v2").splitlines()
    assert len(lines) == 3
    words = [line.split() for line in lines]
    assert len({each[0] for each in words}) == 3
    assert [each[4:] for each in words] == [["rppd", "w=0.5u", "l=40u"]] * 3

    # A chain from m to v2 through nodes of its own
    chain = [words[0][1]] + [each[2] for each in words]
    assert chain[0] == "m" and chain[-1] == "v2"
    assert all(words[n][2] == words[n + 1][1] for n in range(2))
    assert len(set(chain)) == 4


def test_capacitor_units_in_parallel():
    lines = Capacitor(5.0, 5.0, 4).spice("CM", "out", "m").splitlines()
    assert len(lines) == 4
    words = [line.split() for line in lines]
    assert len({each[0] for each in words}) == 4
    assert [each[1:] for each in words] == [["out", "m", "cap_cmim", "w=5u", "l=5u"]] * 4


def test_capacitor_value_by_hand():
    assert Capacitor(5.0, 5.0).value == pytest.approx(1.5e-15 * 25 + 40e-18 * 20, rel=1e-12)


# Rm and the edge model by hand

def test_rm_resistor_is_50_kohm():
    assert sizer.resistance(sizer.rm_resistor(50e3)) == pytest.approx(50e3, rel=0.005)


def test_edge_time_by_hand():
    spec, cells = sizer.Specification(), edge_cells()
    assert spec.c1 == 1.8e-12
    cm = cells["csa_amp"]["CM"].value
    cin = spec.cdet + 0.3e-12 + sizer.WIRING_IN
    load = spec.c1 + cm + sizer.WIRING_OUT + spec.cf * cin / (cin + spec.cf)
    hand = 0.8 * (spec.charge / spec.cf) * load / 12e-6
    assert sizer.edge_time(fake_point(), cells, spec) == pytest.approx(hand, rel=1e-9)


# M1's current for the power at the worst crossing

def power_runs(worst, tt=120e-6, other=100e-6, order=0):
    crossings = [("sf_bcs_m40", worst), ("tt_wcs_27", other)]
    return dict([("tt", tt)] + (crossings if order == 0 else crossings[::-1]))


@pytest.mark.parametrize("order", (0, 1))
def test_next_budget_takes_the_worst_crossing_in_either_order(order):
    budget, name, worst = sizer.next_budget(12.5e-6, power_runs(150e-6, order=order), 6)
    assert (name, worst) == ("sf_bcs_m40", 150e-6)
    assert budget < 12.5e-6


def test_next_budget_by_hand():
    # 145.3 uW against 145 uW: 0.3 uW over, at 3.3 V times 7/6 times 145.3/122 per ampere of M1, one step
    budget, _, _ = sizer.next_budget(12.5e-6, power_runs(145.3e-6, tt=122e-6), 6)
    assert budget == pytest.approx(12.0e-6)

    # 10 uW over needs 10e-6 / (3.3 * 7/6 * 155/122) = 2.04 uA, so five steps
    budget, _, _ = sizer.next_budget(12.5e-6, power_runs(155e-6, tt=122e-6), 6)
    assert budget == pytest.approx(10.0e-6)


def test_next_budget_without_tt_or_crossings_fails():
    with pytest.raises(SizerError):
        sizer.next_budget(12.5e-6, {"sf_bcs_m40": 150e-6}, 6)
    with pytest.raises(SizerError):
        sizer.next_budget(12.5e-6, {"tt": 120e-6}, 6)


def sized_stub(monkeypatch, powers):
    """sized_for_power with the sizing and the runs replaced: powers gives the worst crossing per M1 current."""
    tried = []

    def size(spec, folder, kit_name, shaping=None, budget=None):
        tried.append(round(budget, 12))
        return sizer.Design({"csa_amp": {"M2": Mos("sg13_hv_pmos", 12.0, 5.0, 6, budget)}})

    monkeypatch.setattr(sizer, "size", size)
    monkeypatch.setattr(sizer, "bias_cell", lambda cells, folder, kit_name: {})
    monkeypatch.setattr(sizes, "dump", lambda cells: None)
    monkeypatch.setattr(sizer.netlist, "write", lambda: [])
    monkeypatch.setattr(sizer, "crossing_power", lambda: power_runs(powers[tried[-1]], tt=120e-6))
    return tried


def test_sized_for_power_keeps_a_design_just_inside_the_aim(monkeypatch):
    tried = sized_stub(monkeypatch, {12.5e-6: 144.99e-6})
    sizer.sized_for_power(None, None, "tables", "kit")
    assert tried == [12.5e-6]


def test_sized_for_power_steps_down_from_just_past_the_aim(monkeypatch):
    tried = sized_stub(monkeypatch, {12.5e-6: 145.01e-6, 12.0e-6: 139e-6})
    sizer.sized_for_power(None, None, "tables", "kit")
    assert tried == [12.5e-6, 12.0e-6]


def test_sized_for_power_fails_when_no_try_meets_the_aim(monkeypatch):
    sized_stub(monkeypatch, {round(12.5e-6 - n * 0.5e-6, 12): 160e-6 - n * 1e-9 for n in range(40)})
    with pytest.raises(SizerError):
        sizer.sized_for_power(None, None, "tables", "kit")
