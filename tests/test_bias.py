import re
from dataclasses import replace
from pathlib import Path

import pytest

from gotsa import bias, corners, kit, ngspice, sizer, sizes
from gotsa.bias import BiasError, Needs, Slave
from gotsa.table_format import TableError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "gmid"
CELL = ROOT / "cells" / "csa_bias.spice"
FAULT = ROOT / "tests" / "cases" / "bias" / "startup_removed.txt"
SLAVES = ("i_m5", "i_m6")
CASES = [case.name for case in corners.cases(corners.BIAS)]


@pytest.fixture(scope="module")
def channel():
    return sizes.load()


@pytest.fixture(scope="module")
def needs(channel):
    return sizer.needs_of(channel, str(TABLES))


@pytest.fixture(scope="module")
def cell(channel, needs):
    """The committed csa_bias, with the tables' figures of its own devices."""
    devices = channel["csa_bias"]
    needs = replace(needs, follower_fingers=devices["MFP"].fingers)
    predicted = bias.predict(needs, devices, TABLES)
    return bias.Bias(needs, bias.plan_of(devices), devices, dict(predicted["tt"]), predicted)


@pytest.fixture(scope="module")
def figures(cell, tmp_path_factory):
    return bias.characterise(cell, tmp_path_factory.mktemp("bias"))


@pytest.fixture(scope="module")
def startups(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")

    def task(case):
        return lambda: bias.startup(cell, folder / case.name, case)

    return dict(zip(CASES, ngspice.run_all([task(case) for case in corners.cases(corners.BIAS)])))


@pytest.fixture(scope="module")
def sweep(cell, tmp_path_factory):
    return bias.temperature(cell, tmp_path_factory.mktemp("temperature"))


def without_startup(text):
    """The netlist with the lines that the fault file deletes, under a first line that names the fault."""
    lines = FAULT.read_text().splitlines()
    for rule in lines[1:]:
        if not rule.startswith("-"):
            raise AssertionError(f"{FAULT}: can't read the rule {rule!r}")
        text, count = re.subn(rf"^{re.escape(rule[1:])}.*\n", "", text, flags=re.M)
        if count != 1:
            raise AssertionError(f"{FAULT}: {rule!r} matches {count} lines of the netlist, not one")
    return f"* {lines[0]}\n{text}"


# Netlist

def test_committed_netlist_is_the_committed_devices(cell):
    body = [line for line in CELL.read_text().splitlines() if not line.startswith("*")]
    assert body == bias.netlist(cell).splitlines()


def test_size_gives_the_committed_devices(cell, needs, tmp_path):
    sized = bias.size_filters(bias.size(needs, TABLES), tmp_path, mf=sizes.load()["csa_feedback"]["MF"])
    assert sized.devices == cell.devices


def test_netlist_has_the_ports_and_only_kit_devices(cell):
    text = bias.netlist(cell)
    assert text.splitlines()[0] == ".subckt csa_bias vdd vss vbn vbp vcasc vbc vref rdrain in gate rgate vbs por"
    assert text.splitlines()[-1] == ".ends csa_bias"
    body = text.splitlines()[1:-1]
    assert all(line.startswith("X") for line in body)
    assert all(re.search(r" (sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim) ", line) for line in body)
    assert not any(re.search(r"\bm=", line) for line in body)
    for name in ("MP1", "MN1", "MN2", "RB1", "MS1", "MPR", "MBN", "MBP", "MRF", "MFP", "MRP", "MCC", "CR", "MPS",
                 "MQS", "MPO", "CP"):
        assert re.search(rf"^X{name} ", text, re.M)


def test_stacks_are_in_series_on_one_gate(cell):
    text = bias.netlist(cell)
    for base, units in bias.STACKS.items():
        drain, gate, source, bulk = bias.NODES[base]
        if base.startswith("ML"):
            units = bias.stack_units(cell.devices, base)
            assert units >= 1
        assert bias.stack_units(cell.devices, base) == units
        lines = [re.search(rf"^X{name} (\S+) (\S+) (\S+) (\S+) ", text, re.M).groups()
                 for name in bias.unit_names(base, units)]
        assert lines[0][0] == drain and lines[-1][2] == source
        for upper, lower in zip(lines, lines[1:]):
            assert upper[2] == lower[0]
        assert all((line[1], line[3]) == (gate, bulk) for line in lines)


def test_followers_are_matched(cell):
    devices = cell.devices
    assert devices["MFP"] == devices["MRP"]
    assert devices["MFS"] == devices["MRS"]
    assert re.search(r"^XMFP vss in gate gate ", bias.netlist(cell), re.M)
    assert re.search(r"^XMRP vss vref rgate rgate ", bias.netlist(cell), re.M)


def test_pair_ratio_and_masters_follow_the_slaves(cell):
    needs, devices = cell.needs, cell.devices
    assert devices["MN2"].fingers == bias.RATIO * devices["MN1"].fingers
    assert devices["MN2"].finger_width == devices["MN1"].finger_width
    for master, slave in (("MBN", needs.m5), ("MBP", needs.m6), ("MCA", needs.m2), ("MCB", needs.m4)):
        for name in bias.unit_names(master, bias.stack_units(devices, master)):
            device = devices[name]
            assert (device.device, device.length, device.finger_width) == (slave.device, slave.length,
                                                                           slave.finger_width)
    assert devices["MPR"].fingers == 1


def test_size_of_the_default_needs_keeps_the_pair_ratio():
    devices = bias.size(Needs(), TABLES).devices
    assert devices["MN2"].fingers == bias.RATIO * devices["MN1"].fingers
    assert devices["MFP"] == devices["MRP"]


def test_rppd_model_equals_ngspice(cell, tmp_path):
    rb = cell.devices["RB"]
    deck = "\n".join([
        "RB alone",
        ".lib cornerRES.lib res_wcs",
        ".temp 85",
        "V1 a 0 1",
        rb.spice("RB", "a", "0", "0"),
        ".control", "op", "let ohms = -1 / i(v1)", 'echo "ohms = $&ohms"', ".endc", ".end", "",
    ])
    ohms = ngspice.run(deck, tmp_path / "rb").figure("ohms")
    assert bias.resistance(rb, "wcs", 85.0) == pytest.approx(ohms, rel=1e-3)


# Tables against ngspice

@pytest.mark.parametrize("corner", bias.LOCKED)
def test_tables_agree_with_the_op(cell, figures, corner):
    predicted, found = cell.predicted[corner], figures[corner]
    assert predicted["i_ptat"] == pytest.approx(found["i_ptat"], rel=0.10)
    assert predicted["vref_error"] == pytest.approx(found["vref_error"], abs=3e-3)
    assert predicted["i_z"] == pytest.approx(found["i_z"], rel=0.10)


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_follower_current_of_the_tables_holds(cell, figures, corner):
    assert cell.predicted[corner]["i_follower"] == pytest.approx(figures[corner]["i_follower"], rel=0.20)


@pytest.mark.parametrize("slave", SLAVES)
def test_slave_carries_its_current_at_tt(cell, figures, slave):
    asked = {"i_m5": cell.needs.m5.current, "i_m6": cell.needs.m6.current}[slave]
    assert figures["tt"][slave] == pytest.approx(asked, rel=0.02)


def test_supply_at_tt_equals_the_tables(cell, figures):
    assert figures["tt"]["supply"] == pytest.approx(cell.currents["supply"], rel=0.05)


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_supply_of_the_tables_holds(cell, figures, corner):
    assert cell.predicted[corner]["supply"] == pytest.approx(figures[corner]["supply"], rel=0.05)


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_vbn_master_carries_its_share_of_m5(cell, figures, corner):
    predicted, found = cell.predicted[corner], figures[corner]
    assert predicted["i_vbn"] == pytest.approx(found["i_vbn"], rel=0.05)
    assert predicted["i_m5"] / predicted["i_vbn"] == pytest.approx(found["i_m5"] / found["i_vbn"], rel=0.03)


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_shaper_feed_of_the_tables_holds(cell, figures, corner):
    assert cell.predicted[corner]["i_vbs"] == pytest.approx(figures[corner]["i_vbs"], rel=0.10)


def test_shaper_feed_at_tt_is_the_need(cell, figures):
    assert figures["tt"]["i_vbs"] == pytest.approx(cell.needs.shaper_feed, rel=0.10)


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_por_rests_at_vss(figures, corner):
    assert abs(figures[corner]["por"]) < 1e-3


# Corners

@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
@pytest.mark.parametrize("slave", SLAVES)
def test_slave_current_holds_at_locked_corners(figures, corner, slave):
    assert figures[corner][slave] == pytest.approx(figures["tt"][slave], rel=0.12)


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_vref_sits_on_m1_gate(cell, figures, corner):
    assert abs(figures[corner]["vref_error"]) <= cell.needs.vref_tolerance


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_followers_give_mf_the_vgs_of_mr(figures, corner):
    found = figures[corner]
    assert found["vgs_f"] - found["vgs_r"] == pytest.approx(found["follower_error"], abs=1e-6)
    assert abs(found["follower_error"]) <= 1e-3


@pytest.mark.parametrize("corner", CASES)
def test_mr_stays_saturated(figures, corner):
    assert figures[corner]["vds_r"] >= 0.1


def test_i_z_holds_over_temperature(sweep):
    middle = sweep[27]["i_z"]
    for temp, found in sweep.items():
        assert found["i_z"] == pytest.approx(middle, rel=0.05), f"{temp} C"
    assert sweep[85]["i_ptat"] > 1.3 * sweep[-40]["i_ptat"]


@pytest.mark.parametrize("current", ["i_m5", "i_vbs"])
def test_fed_branches_hold_over_temperature(sweep, current):
    middle = sweep[27][current]
    for temp, found in sweep.items():
        assert found[current] == pytest.approx(middle, rel=0.05), f"{temp} C"


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_supply_under_5_8_ua(figures, corner):
    assert figures[corner]["supply"] < 5.8e-6


# Start-up

@pytest.mark.parametrize("corner", CASES)
def test_core_starts_from_a_ramp(startups, corner):
    found = startups[corner]
    assert found["settle"] is not None and found["settle"] <= bias.CHECK
    assert found["i_z_check"] == pytest.approx(found["i_z_op"], rel=bias.SETTLE_BAND)


@pytest.mark.parametrize("corner", CASES)
def test_follower_loop_starts_from_a_ramp(startups, corner):
    found = startups[corner]
    assert found["follower_settle"] is not None and found["follower_settle"] <= bias.CHECK


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_por_is_high_through_the_ramp(startups, corner):
    assert startups[corner]["por_high"] >= 0.9 * kit.corner(corner).vdd


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_por_falls_after_the_ramp(startups, corner):
    found = startups[corner]
    assert found["por_fall"] is not None and 100e-6 <= found["por_fall"] <= 300e-6
    assert abs(found["por_end"]) < 1e-3


@pytest.mark.parametrize("corner", bias.LOCKED)
def test_por_fall_of_the_tables_holds(cell, startups, corner):
    assert cell.predicted[corner]["por_fall"] == pytest.approx(startups[corner]["por_fall"], rel=0.20)


@pytest.mark.parametrize("name", bias.LOCKED)
def test_core_stays_off_without_its_startup_device(cell, startups, tmp_path, name):
    reference = startups[name]["i_z_op"]
    found = bias.startup(cell, tmp_path / "fault", kit.corner(name), cell=without_startup(bias.netlist(cell)),
                         reference=reference)
    assert found["settle"] is None
    assert found["i_z_check"] < 0.01 * reference


# Needs

@pytest.mark.parametrize("current", [0.0, -3.2e-6])
def test_slave_without_a_positive_current_fails(current):
    with pytest.raises(BiasError, match="positive current"):
        Slave("sg13_hv_nmos", 5.0, 2.0, 1, current, vds=0.7)


@pytest.mark.parametrize("current", [0.0, -40e-9])
def test_needs_without_a_positive_mr_current_fail(current):
    with pytest.raises(BiasError, match="I_Mr must be positive"):
        Needs(mr_current=current)


@pytest.mark.parametrize("current", [0.0, -0.5e-6])
def test_needs_without_a_positive_shaper_feed_fail(current):
    with pytest.raises(BiasError, match="the shaper's feed must be positive"):
        Needs(shaper_feed=current)


def test_unknown_kit_fails():
    with pytest.raises(BiasError, match="kit nokit is not installed"):
        bias.size(Needs(), TABLES, kit_name="nokit")


# Line filters

@pytest.mark.parametrize("corner", CASES)
def test_every_filter_corner_is_at_most_1_khz(cell, figures, corner):
    corners_found = bias.filter_corners(cell, figures)
    for line in bias.FILTERS.values():
        assert corners_found[(line.line, corner)] <= bias.FILTER_CORNER


def test_filter_corner_by_hand(cell):
    # 1 Gohm per unit over the units, against the capacitor at cap_bcs
    figures = {case: {f"unit_ohm_{line.line}": 1e9 for line in bias.FILTERS.values()} for case in CASES}
    found = bias.filter_corners(cell, figures)
    units = bias.stack_units(cell.devices, "MLN")
    farads = cell.devices["CLN"].value * 0.9
    assert found[("vbn", "ff_cold")] == pytest.approx(1 / (2 * 3.141592653589793 * units * 1e9 * farads))


def test_filter_corner_without_a_case_fails(cell):
    figures = {case: {f"unit_ohm_{line.line}": 1e9 for line in bias.FILTERS.values()} for case in CASES[1:]}
    with pytest.raises(BiasError):
        bias.filter_corners(cell, figures)


def fake_characterise(unit_ohm):
    def characterise(bias_cell, folder, kit_name=None, mf=None):
        return {case: {f"unit_ohm_{line.line}": unit_ohm for line in bias.FILTERS.values()} for case in CASES}
    return characterise


@pytest.mark.parametrize("margin, more", ((0.999, 0), (1.001, 1)))
def test_size_filters_adds_a_unit_just_past_1_khz(cell, monkeypatch, tmp_path, margin, more):
    # A unit resistance that puts the stack of the committed units at 0.999 or 1.001 kHz at the worst case
    units = bias.stack_units(cell.devices, "MLN")
    least = min(cell.devices["CLN"].value * scale for scale in (0.9, 1.0, 1.1))
    unit_ohm = 1 / (2 * 3.141592653589793 * units * least * bias.FILTER_CORNER * margin)
    monkeypatch.setattr(bias, "characterise", fake_characterise(unit_ohm))
    copied = bias.Bias(cell.needs, replace(cell.plan, stacks=dict(cell.plan.stacks)), dict(cell.devices),
                       cell.currents, cell.predicted)
    sized = bias.size_filters(copied, tmp_path)
    assert bias.stack_units(sized.devices, "MLN") == units + more


def test_filter_resistance_against_a_dc_step(cell, figures, tmp_path):
    # 10 pA into vbn moves it by the stack's resistance times 10 pA, against the units' 1/gds at the .op
    case = kit.corner("tt")
    deck = bias.bench(cell, case) + "\n".join([
        "Ikick 0 vbn dc 0", ".control", "op", "let rest = v(vbn)", "alter ikick dc = 10p", "op",
        'let ohms = (v(vbn) - op1.rest) / 10p', 'echo "ohms = $&ohms"', ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path).figures()
    units = bias.stack_units(cell.devices, "MLN")
    assert found["ohms"] == pytest.approx(units * figures["tt"]["unit_ohm_vbn"], rel=0.10)
