import lzma
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, special

from gotsa import enc, kit, ngspice, table_format, tables

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TAU = 1e-6

# The default channel of the specification
DEFAULT = enc.Front(cdet=1e-12, cf=200e-15, tau=TAU, ileak=100e-12, rf=35e6)
PLAN_M1 = enc.Input(200.0, 1.0, 16e-6)


def electrons(enc2):
    return math.sqrt(enc2) / enc.CHARGE


# Shaper indices

def test_indices_are_those_of_table_2():
    assert round(enc.WHITE_INDEX, 3) == 0.924
    assert round(enc.FLICKER_INDEX, 2) == 3.69


@pytest.mark.parametrize("index", [enc.parallel_index, enc.series_index], ids=["parallel", "series"])
def test_white_index_with_tau_f_far_above_tau(index):
    # The band stops at 100 MHz, which leaves out 0.2% of the series noise
    assert index(TAU, math.inf) == pytest.approx(enc.WHITE_INDEX, rel=0.004, abs=0)
    assert index(TAU, 1e4 * TAU) == pytest.approx(enc.WHITE_INDEX, rel=0.004, abs=0)


@pytest.mark.parametrize("exponent", [1.0, enc.kit.flicker_exponent("sg13_hv_pmos")])
def test_flicker_index_against_the_closed_form(exponent):
    # e^2 (2 pi)^(a-1) times the integral of x^(2-a) / (1 + x^2)^2, by the beta function
    closed = math.e**2 * (2 * math.pi) ** (exponent - 1) * 0.5 * special.gamma((3 - exponent) / 2) \
        * special.gamma((1 + exponent) / 2)
    assert enc.flicker_index(TAU, math.inf, exponent) == pytest.approx(closed, rel=0.002, abs=0)
    if exponent == 1.0:
        assert closed == pytest.approx(enc.FLICKER_INDEX, rel=1e-9, abs=0)


@pytest.mark.parametrize("ratio", [math.inf, 10.0, 1.0, 0.5])
def test_parallel_noise_equals_the_time_domain_integral(ratio):
    # Parseval: a one-sided white density S gives S/2 times the integral of h(t)^2
    shape = enc.shaping(TAU, ratio * TAU)
    energy, _ = integrate.quad(lambda t: float(shape.response(t)) ** 2, 0, 60 * max(TAU, min(ratio, 40) * TAU),
                               limit=400)
    assert shape.integral("parallel") == pytest.approx(energy / 2, rel=0.002, abs=0)


def test_peak_of_a_step_through_the_cr_rc_is_one_over_e():
    assert enc.shaping(TAU, math.inf).peak == pytest.approx(1 / math.e, rel=1e-6, abs=0)


def test_parallel_index_falls_as_tau_f_approaches_tau():
    indices = [enc.parallel_index(TAU, ratio * TAU) for ratio in (100, 10, 3, 1)]
    assert indices == sorted(indices, reverse=True)
    assert indices[-1] == pytest.approx(0.59, abs=0.01)


# Hand calculations at one point

def test_shot_term_by_hand():
    front = enc.Front(cdet=1e-12, cf=200e-15, tau=TAU, ileak=100e-12)
    found = enc.noise(front, 1.4e-12, enc.front_sources(front))["shot"]
    assert found == pytest.approx(34.0, rel=0.02, abs=0)


def test_rf_term_by_hand():
    # 4kT/R at 300.15 K and 50 Mohm, with tau_f far above tau
    front = enc.Front(cdet=1e-12, cf=100e-12, tau=TAU, rf=50e6, temp=27)
    found = enc.noise(front, 101e-12, enc.front_sources(front))["rf"]
    assert found == pytest.approx(109.0, rel=0.02, abs=0)


def test_rf_term_carries_the_leakage_through_mf():
    quiet = enc.Front(cdet=1e-12, cf=100e-12, tau=TAU, rf=50e6)
    leaky = replace(quiet, ileak=100e-12)
    rf = enc.noise(leaky, 101e-12, enc.front_sources(leaky))
    alone = enc.noise(quiet, 101e-12, enc.front_sources(quiet))["rf"]
    assert rf["rf"] ** 2 == pytest.approx(alone**2 + rf["shot"] ** 2, rel=1e-6, abs=0)


def test_shaper_term_by_hand():
    # kT/C3 from R3 and kT/(2 C2) from R2 at shout, against C1/C2 times the CR-RC peak per electron
    front = enc.Front(cdet=1e-12, cf=200e-15, tau=TAU)
    shaper = enc.Shaper(c1=1.8e-12, c2=1e-12, c3=2e-12)
    kt = front.kt
    output = kt / shaper.c3 + kt / (2 * shaper.c2)
    signal = enc.CHARGE / front.cf * shaper.gain / math.e
    assert electrons(enc.shaper_enc2(front, shaper)) == pytest.approx(math.sqrt(output) / signal, rel=0.005, abs=0)
    assert math.sqrt(output) / signal == pytest.approx(121, abs=1)


def test_shaper_load_lowers_the_rc_noise():
    front = enc.Front(cdet=1e-12, cf=200e-15, tau=TAU)
    bare = enc.shaper_enc2(front, enc.Shaper())
    loaded = enc.shaper_enc2(front, enc.Shaper(cload=100e-15))
    assert loaded < bare


def test_series_term_by_hand():
    # 4kT Rn in series, Ctot 1.5 pF, e^2/8 index: ENC^2 = 0.924 4kT Rn Ctot^2 / tau
    front = enc.Front(cdet=1e-12, cf=200e-15, tau=TAU)
    density = 4 * front.kt * 2000
    found = enc.noise(front, 1.5e-12, [enc.Source("thermal", "series", density)])["thermal"]
    expected = math.sqrt(enc.WHITE_INDEX * density * 1.5e-12**2 / TAU) / enc.CHARGE
    assert found == pytest.approx(expected, rel=0.004, abs=0)


# The input stage against ngspice

def first_stage_deck(corner_name, m1, mirror=enc.Mirror()):
    corner = kit.corner(corner_name)
    stage = enc.stage(corner_name, mirror)
    nmos = enc.table("sg13_hv_nmos", corner_name, mirror.finger_width)
    width = {name: mirror.width(getattr(mirror, f"{name}_fingers")) * m1.current for name in ("m2", "m3", "m5")}
    m5 = tables.lookup(nmos, mirror.m5_length, mirror.m5_vds, 0.0,
                       id_per_um=stage.m3_current * m1.current / width["m5"])
    return (CASES / "first_stage_noise.sp").read_text().format(
        process=corner.process,
        temp=corner.temp,
        vdd=corner.vdd,
        m1_width=m1.width,
        m1_length=m1.length,
        m1_fingers=m1.fingers,
        m2_width=f"{width['m2']:.4g}",
        m2_fingers=mirror.m2_fingers,
        m2_length=mirror.m2_length,
        m3_width=f"{width['m3']:.4g}",
        m3_fingers=mirror.m3_fingers,
        m5_width=f"{width['m5']:.4g}",
        m5_fingers=mirror.m5_fingers,
        m5_length=mirror.m5_length,
        m3_drain=corner.vdd - mirror.m3_vds,
        m5_drain=mirror.m5_vds,
        m5_gate=f"{m5['vgs']:.6g}",
        m1_current=m1.current,
    )


def model_density(corner_name, m1, frequency, mirror=enc.Mirror()):
    """Series density at M1's gate from the model's sources, at one frequency."""
    result = enc.evaluate(DEFAULT, m1, corner_name, mirror)
    point = result.point
    exponent = kit.flicker_exponent("sg13_hv_nmos")
    drain = (point["sid_per_um"] * m1.width + result.mirror_thermal
             + point["sfl_per_um"] * m1.width / frequency**exponent
             + sum(density / frequency**slope for density, slope in result.mirror_flicker))
    return drain / result.gm1**2 + 4 * result.front.kt * enc.GATE_NETWORK_OHM, result


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_input_stage_noise_against_noise_analysis(corner_name, tmp_path):
    figures = ngspice.run(first_stage_deck(corner_name, PLAN_M1), tmp_path).figures()
    assert figures["m1_drain"] == pytest.approx(PLAN_M1.current, rel=1e-3, abs=0)
    for name, frequency in (("density_10k", 1e4), ("density_100k", 1e5)):
        density, result = model_density(corner_name, PLAN_M1, frequency)
        assert density == pytest.approx(figures[name], rel=0.05, abs=0), name
    assert result.vds1 == pytest.approx(figures["d1"], abs=0.01)


def test_input_stage_noise_would_miss_without_the_load_of_m1_on_the_diode(tmp_path):
    figures = ngspice.run(first_stage_deck("tt", PLAN_M1), tmp_path).figures()
    density, result = model_density("tt", PLAN_M1, 1e5)
    first = enc.stage("tt")

    # The same model with the mirror's gain taken as gm3 / (gm2 + gds2)
    loaded = enc.mirror_noise(first, result.point["gds_id"])
    unloaded = enc.mirror_noise(first, 0.0)
    shift = sum((b[0] - a[0]) / 1e5**a[1] for a, b in zip(loaded[1], unloaded[1])) + unloaded[0] - loaded[0]
    unloaded_density = density + shift * PLAN_M1.current / result.gm1**2
    assert density == pytest.approx(figures["density_100k"], rel=0.05, abs=0)
    assert unloaded_density != pytest.approx(figures["density_100k"], rel=0.05, abs=0)


def test_input_stage_noise_would_miss_without_the_mirror(tmp_path):
    figures = ngspice.run(first_stage_deck("tt", PLAN_M1), tmp_path).figures()
    result = enc.evaluate(DEFAULT, PLAN_M1, "tt")
    alone = result.point["sid_per_um"] * PLAN_M1.width / result.gm1**2
    assert alone < 0.6 * figures["density_100k"]


@pytest.mark.parametrize("m1", [PLAN_M1, enc.Input(180.0, 0.45, 16e-6)], ids=["plan", "optimum"])
def test_gate_network_resistance_of_m1(m1, tmp_path):
    # 2 MHz lies above the flicker corner and well below fT, where the gate network is a plain resistance
    corner = kit.corner("tt")
    frequency = 2e6
    deck = (CASES / "gate_network.sp").read_text().format(
        process=corner.process, temp=corner.temp, drain=1.53, width=m1.width, length=m1.length,
        fingers=m1.fingers, current=m1.current, frequency=frequency, frequency_next=1.01 * frequency)
    found = ngspice.run(deck, tmp_path).figures()
    channel = (found["sid"] + found["sfl"] / frequency) / found["gm"] ** 2
    resistance = (found["density"] - channel) / (4 * enc.BOLTZMANN * (corner.temp + 273.15))
    assert resistance == pytest.approx(enc.GATE_NETWORK_OHM, rel=0.3, abs=0)


# The Rf window

def test_rf_max_by_hand():
    thermal = enc.BOLTZMANN * (273.15 - 40) / enc.CHARGE
    assert enc.rf_max(100e-12) == pytest.approx(thermal / 300e-12, rel=1e-9, abs=0)
    assert enc.rf_max(100e-12) == pytest.approx(67.0e6, rel=0.001, abs=0)


@pytest.mark.parametrize("factor, meets", [(0.999, True), (1.001, False)])
def test_isat_just_inside_and_past_four_times_the_leakage(factor, meets):
    rf = enc.rf_max(100e-12) * factor
    isat = enc.thermal_voltage(-40) / rf + 100e-12
    assert (isat >= 4 * 100e-12) is meets


def test_rf_max_without_leakage_is_unbounded():
    assert enc.rf_max(0.0) == math.inf


@pytest.mark.parametrize("factor, within", [(0.99, False), (1.01, True)])
def test_rf_min_holds_the_enc_limit_just_either_side(factor, within):
    limit = enc.enc_limit()
    low = enc.rf_min(DEFAULT, PLAN_M1, "tt", limit)
    trial = replace(DEFAULT, rf=low * factor)
    assert (enc.evaluate(trial, PLAN_M1, "tt").total <= limit) is within


def test_rf_min_is_unbounded_where_no_rf_meets_the_limit():
    heavy = replace(DEFAULT, cdet=10e-12)
    assert enc.rf_min(heavy, PLAN_M1, "tt", enc.enc_limit()) == math.inf


def test_enc_limit_is_the_specification_row():
    assert enc.enc_limit() == 300


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'gain'\nmax = 6\n", "not toml ["])
def test_enc_limit_fails_without_its_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(enc.EncError):
        enc.enc_limit(path)


# The model with Rf cut tenfold (design review R5)

@pytest.mark.parametrize("corner_name", enc.CORNERS)
def test_rf_cut_tenfold_is_filtered_by_tau_f(corner_name):
    nominal = enc.evaluate(DEFAULT, PLAN_M1, corner_name)
    cut = enc.evaluate(replace(DEFAULT, rf=DEFAULT.rf / 10), PLAN_M1, corner_name)
    # Without tau_f the term would grow by sqrt(10); the filtering holds it well below
    growth = cut.terms["rf"] / nominal.terms["rf"]
    assert 1.5 < growth < math.sqrt(10) * 0.85
    assert cut.total > nominal.total


# Optimiser

@pytest.fixture(scope="module")
def choice():
    return enc.optimise(replace(DEFAULT, rf=50e6), 16e-6)


def test_optimiser_stays_within_the_tables_and_the_budget(choice):
    nmos = enc.table("sg13_hv_nmos", "tt")
    assert nmos.lengths[0] <= choice.m1.length <= nmos.lengths[-1]
    assert enc.WIDTH_RANGE_UM[0] <= choice.m1.width <= enc.WIDTH_RANGE_UM[1]
    assert choice.m1.width == choice.m1.fingers * enc.FINGER_UM
    assert choice.m1.current <= 16e-6


def test_optimiser_beats_the_plan_m1_at_the_worst_corner(choice):
    front = replace(DEFAULT, rf=50e6)
    plan = max(enc.evaluate(front, PLAN_M1, name).total for name in enc.CORNERS)
    assert choice.results[choice.worst].total < plan


def test_optimiser_picks_the_same_in_either_corner_order():
    front = replace(DEFAULT, rf=50e6)
    forward = enc.optimise(front, 16e-6, corners=("tt", "ss_hot"))
    backward = enc.optimise(front, 16e-6, corners=("ss_hot", "tt"))
    assert forward.m1 == backward.m1
    assert forward.worst == backward.worst == "ss_hot"


def test_optimiser_refuses_a_budget_below_its_least_current():
    with pytest.raises(enc.EncError, match="budget"):
        enc.optimise(DEFAULT, 0.5e-6)


def thermal_optimum(length, current):
    """Width with the least thermal term alone, from the tables."""
    front = enc.Front(cdet=DEFAULT.cdet, cf=DEFAULT.cf, tau=TAU)
    best = None
    for width in np.geomspace(10, 2000, 300):
        result = enc.evaluate(front, enc.Input(width, length, current), "tt", shaper=None)
        if best is None or result.terms["thermal"] < best[1]:
            best = (width, result.terms["thermal"], result.point["gm_id"])
    return best


def test_choice_for_the_default_channel_is_short_and_in_weak_inversion(choice):
    # The design document's comparison with the square law rests on this choice
    assert choice.m1.length < 1.0 and choice.m1.current == 16e-6
    assert choice.results["tt"].point["gm_id"] > 20


def test_thermal_optimum_lies_below_the_square_law_in_weak_inversion():
    # At the least length, 16 uA puts M1 deepest into weak inversion
    width, _, gm_id = thermal_optimum(0.45, 16e-6)
    square = enc.square_law_width(DEFAULT, 0.45)
    assert gm_id > 20
    assert width / square == pytest.approx(0.45, abs=0.05)


def test_thermal_optimum_follows_the_square_law_in_strong_inversion():
    # Cgg is about 2/3 of Cox W L in saturation, so the optimum width sits somewhat above
    width, _, gm_id = thermal_optimum(10.0, 16e-6)
    assert gm_id < 5
    assert 1.0 < width / enc.square_law_width(DEFAULT, 10.0) < 1.5


def test_cox_from_the_tables_against_the_oxide_thickness():
    # toxo of sg13_hv_nmos is 7.43 nm; the tables' value also holds depletion of the gate and inversion layer
    by_hand = 3.9 * 8.854e-12 / 7.4256e-9 * 1e-12
    assert enc.cox("tt") == pytest.approx(by_hand, rel=0.1, abs=0)


# Inputs that must fail

@pytest.mark.parametrize("name", ["cdet", "cf", "tau"])
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_non_positive_front_values_fail(name, value):
    values = {"cdet": 1e-12, "cf": 200e-15, "tau": TAU, name: value}
    with pytest.raises(enc.EncError, match="positive"):
        enc.Front(**values)


def test_missing_tables_fail_with_a_clear_message(tmp_path):
    with pytest.raises(tables.TableError, match="make tables"):
        enc.evaluate(DEFAULT, PLAN_M1, "tt", folder=str(tmp_path))


def test_garbled_table_fails(tmp_path):
    for path in (ROOT / table_format.FOLDER).glob("*.csv.xz"):
        shutil.copy(path, tmp_path)
    garbled = tmp_path / "sg13_hv_nmos_tt_w10.csv.xz"
    with lzma.open(garbled, "rt") as stream:
        lines = stream.read().splitlines(keepends=True)
    lines[100] = lines[100].replace(",", ";", 3)
    with lzma.open(garbled, "wt", preset=0) as stream:
        stream.write("".join(lines))
    with pytest.raises(tables.TableError, match="not a row of numbers|expected"):
        enc.evaluate(DEFAULT, PLAN_M1, "tt", folder=str(tmp_path))


# The command

def gotsa(*words):
    return subprocess.run([sys.executable, "-m", "gotsa", "enc", *words], capture_output=True, text=True, cwd=ROOT)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_command_prints_every_term():
    done = gotsa("--cdet", "1p", "--tp", "1u", "--ileak", "100p", "--cf", "200f", "--rf", "50meg", "--temp", "27",
                 "--w", "200u", "--l", "1u", "--id", "16u")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name in ("thermal", "flicker", "mirror", "shot", "rf", "shaper", "total"):
        assert found[f"enc_{name}_e"] > 0
    squares = sum(found[f"enc_{name}_e"] ** 2 for name in enc.TERMS)
    assert found["enc_total_e"] == pytest.approx(math.sqrt(squares), rel=1e-3, abs=0)
    assert found["rf_min_ohm"] < found["rf_max_ohm"]
    assert found["temp_c"] == 27
    assert found["gain_mv_fc"] == pytest.approx(5.0, rel=1e-9, abs=0)


def test_command_fails_where_no_rf_fits_the_window():
    done = gotsa("--cdet", "10p", "--rf", "35meg", "--w", "200u", "--l", "1u", "--id", "16u")
    assert done.returncode == 1
    assert figures(done.stdout)["rf_min_ohm"] == math.inf
    assert "no Rf keeps ENC" in done.stderr


@pytest.mark.parametrize("words, message", [
    (["--cdet", "0"], "Cdet"),
    (["--cdet=-1p"], "Cdet"),
    (["--tp", "0"], "peaking time"),
    (["--cf=-200f"], "Cf"),
    (["--cdet", "1x"], "not a number"),
    (["--w", "200u"], "all of --w, --l and --id"),
    (["--temp", "30"], "tables exist"),
    (["--temp", "85", "--corner", "tt"], "disagrees"),
    (["--folder", "/nonexistent", "--w", "200u", "--l", "1u", "--id", "16u"], "make tables"),
])
def test_command_fails_with_a_clear_message(words, message):
    done = gotsa(*words)
    assert done.returncode == 2
    assert message in done.stderr
    assert done.stdout == ""


# Tabulated densities

GRID = np.logspace(0, 8, 161)


@pytest.mark.parametrize("place", ["series", "parallel"])
def test_a_white_table_integrates_as_the_power_law(place):
    front = replace(DEFAULT, rf=35e6)
    table = enc.Source("x", place, enc.Spectrum(GRID, np.full(len(GRID), 3e-17)))
    law = enc.Source("x", place, 3e-17)
    assert enc.source_enc2(front, 1.5e-12, table) == pytest.approx(enc.source_enc2(front, 1.5e-12, law), rel=1e-4)


@pytest.mark.parametrize("exponent", [1.0, 1.152])
def test_a_flicker_table_integrates_as_the_power_law_between_its_points(exponent):
    # One point a decade, so the integral runs mostly between the points
    coarse = np.logspace(0, 8, 9)
    table = enc.Source("x", "series", enc.Spectrum(coarse, 2e-11 / coarse**exponent))
    law = enc.Source("x", "series", 2e-11, exponent)
    assert enc.source_enc2(DEFAULT, 1.5e-12, table) == pytest.approx(enc.source_enc2(DEFAULT, 1.5e-12, law), rel=1e-4)


def test_a_table_twice_as_dense_gives_twice_the_enc_squared():
    table = enc.Spectrum(GRID, np.full(len(GRID), 3e-17))
    once, twice = (enc.source_enc2(DEFAULT, 1.5e-12, enc.Source("x", "series", spectrum))
                   for spectrum in (table, table.scaled(2)))
    assert twice / once == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    (GRID, np.full(len(GRID), math.nan), "zero or positive"),
    (GRID, np.full(len(GRID), -1e-17), "zero or positive"),
    (GRID[::-1], np.ones(len(GRID)), "rising"),
    (GRID[:-1], np.ones(len(GRID)), "each of two or more"),
    (GRID[1:], np.ones(len(GRID) - 1), "not the band"),
    (GRID[:-1], np.ones(len(GRID) - 1), "not the band"),
    ([], [], "each of two or more"),
])
def test_a_garbled_table_fails(frequency, density, message):
    with pytest.raises(enc.EncError, match=message):
        enc.Spectrum(frequency, density)


# The shaper's amplifier and the foot of its stack

GATE_SHAPER = enc.Shaper(c1=1.8e-12, c2=1e-12, c3=2e-12, ratio=0.66, cc=3.6e-12, gate_ohm=1e8)


def test_gate_path_gives_r_squared_over_one_plus_r_kt_over_cc():
    # The corner, 260 Hz, lies far below the shaper's 160 kHz, where the input reaches shout at unity gain
    front = replace(DEFAULT, rf=math.inf)
    shaper = GATE_SHAPER
    output = enc.amplifier_enc2(front, shaper) * enc.shaper_signal(front, shaper) ** 2
    r = shaper.ratio
    assert output == pytest.approx(r**2 / (1 + r) * front.kt / shaper.cc, rel=0.01)


def test_a_drain_current_meets_gm_of_the_input_alone_below_the_gate_s_corner():
    _, drain, foot = enc.shaper_paths(DEFAULT, GATE_SHAPER, np.array([1.0, 1e8]))
    assert drain == pytest.approx([(1 + GATE_SHAPER.ratio) ** 2, 1.0], rel=1e-3)
    assert foot[0] == pytest.approx(GATE_SHAPER.ratio**2, rel=1e-3) and foot[1] < 1e-9


def test_the_stack_s_foot_takes_the_path_of_r():
    # A white current S into a conductance g at the foot is a voltage S/g^2 where R's is 4kT R
    front = replace(DEFAULT, rf=math.inf)
    gate = enc.amplifier_enc2(front, GATE_SHAPER)
    stack = replace(GATE_SHAPER, stack_white=2e-26, stack_conductance=5e-6)
    share = 2e-26 / 5e-6**2 / (4 * front.kt * GATE_SHAPER.gate_ohm)
    assert enc.amplifier_enc2(front, stack) / gate == pytest.approx(1 + share, rel=1e-6)
    feed = enc.Spectrum(GRID, np.full(len(GRID), 2e-26))
    assert enc.feed_enc2(front, stack, feed) / gate == pytest.approx(share, rel=1e-4)


def test_the_stack_s_noise_needs_its_conductance():
    with pytest.raises(enc.EncError, match="conductance"):
        replace(GATE_SHAPER, stack_white=2e-26)


# The lines of csa_bias

LINED = enc.Mirror(cascode_gm_id=14.0, output_ratio=0.5, cm=125e-15)
STACKED = replace(GATE_SHAPER, stack_conductance=5e-6)


def lines(densities, capacitance=70e-15):
    """Lines with a white density on each named line and none elsewhere."""
    zero = enc.Spectrum(GRID, np.zeros(len(GRID)))
    voltage = {name: enc.Spectrum(GRID, np.full(len(GRID), densities.get(name, 0.0))) for name in enc.LINE_TERMS}
    mf = type("Mf", (), {"width": 2.0, "length": 10.0, "finger_width": 2.0})
    return enc.Lines(voltage, zero, zero, capacitance, mf)


def test_gate_line_through_its_capacitance_is_a_series_source_of_c_over_ctot():
    # Without Rf and leakage, a current j w C v into in is the voltage C v / Ctot at M1's gate
    front = replace(DEFAULT, rf=math.inf, ileak=0.0)
    result = enc.evaluate(front, PLAN_M1, "tt", LINED, STACKED, lines=lines({"gate": 1e-14}))
    series = enc.Source("gate", "series", 1e-14 * (70e-15 / result.ctot) ** 2)
    assert result.terms["gate"] == pytest.approx(electrons(enc.source_enc2(front, result.ctot, series)), rel=1e-3)


def test_leakage_adds_the_gm_of_mf_to_the_gate_line():
    front = replace(DEFAULT, rf=math.inf)
    lined = lines({"gate": 1e-14}, capacitance=0.0)
    result = enc.evaluate(front, PLAN_M1, "tt", LINED, STACKED, lines=lined)
    gm_f = front.ileak * tables.lookup(enc.table("sg13_hv_nmos", "tt", 2.0), 10.0, 0.3, result.point["vgs"],
                                       id_per_um=front.ileak / 2.0)["gm_id"]
    # Mf in weak inversion: Ileak / (n UT) with n near 1.3
    assert gm_f == pytest.approx(front.ileak / (1.3 * enc.thermal_voltage(27)), rel=0.1)
    expected = electrons(enc.source_enc2(front, result.ctot, enc.Source("gate", "parallel", 1e-14 * gm_f**2)))
    assert result.terms["gate"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("line", ["vbn", "vbc", "vbp", "vcasc"])
def test_each_line_reaches_its_own_term_alone(line):
    result = enc.evaluate(DEFAULT, PLAN_M1, "tt", LINED, STACKED, lines=lines({line: 1e-14}))
    assert result.terms[enc.LINE_TERMS[line]] > 0
    assert [name for name in enc.TERMS if name.startswith("bias_") and result.terms[name] > 0] == \
        [enc.LINE_TERMS[line]]


def test_without_lines_their_terms_are_zero():
    result = enc.evaluate(DEFAULT, PLAN_M1, "tt", LINED, STACKED)
    assert all(result.terms[name] == 0 for name in ("bias_vbn", "bias_vbc", "bias_vbp", "bias_vcasc", "bias_vbs",
                                                    "gate"))


def test_lines_without_a_line_or_stage_3_fail():
    voltage = dict(lines({}).voltage)
    del voltage["vcasc"]
    with pytest.raises(enc.EncError, match="no density of vcasc"):
        replace(lines({}), voltage=voltage)
    with pytest.raises(enc.EncError, match="vbp"):
        enc.evaluate(DEFAULT, PLAN_M1, "tt", enc.Mirror(cascode_gm_id=14.0), STACKED, lines=lines({}))


def test_command_prints_every_term_of_the_sized_channel(tmp_path):
    done = gotsa("--sized", "--corner", "tt", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    found = {name: value for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    terms = {name: float(found[f"enc_{name}_e"]) for name in enc.TERMS}
    assert all(terms[name] > 0 for name in ("bias_vbn", "bias_vbc", "bias_vbs", "gate", "amplifier"))
    assert float(found["enc_total_e"]) == pytest.approx(math.sqrt(sum(v**2 for v in terms.values())), rel=1e-3)
    assert (tmp_path / "tt" / "spectrum_vbn.raw").is_file()


def test_command_refuses_sizes_beside_the_sized_channel():
    done = gotsa("--sized", "--w", "200u")
    assert done.returncode == 2
    assert "--sized takes M1 and Rf from the sizes; drop --w" in done.stderr
