import math
from dataclasses import replace
from pathlib import Path

import pytest

from gotsa import enc, ngspice

CASES = Path(__file__).resolve().parent / "cases" / "enc"

# The decks' ideal CSA, and the charge of their 1 uA, 1 ns pulse
CDET = 10e-12
CF = 1e-12
TAU = 1e-6
INJECTED = 1e-15

# Rf and Rn of each feedback case, with Rn chosen so the series ENC is about 0.7 of the parallel
FEEDBACK = {"slow": (100e6, 40.0), "fast": (1e6, 1.4e3)}

# Figure of each part of the CSA deck, and the model's term for it
PARTS = {"noise": "total", "series_noise": "thermal", "parallel_noise": "rf"}

# The shaper deck's capacitors, with tau = 1 us
SHAPER = enc.Shaper(c1=1.8e-12, c2=1e-12, c3=2e-12)

LEAKAGE = 100e-12
TEMPS = {"hot": 85.0, "cold": -40.0}


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """The ngspice run of each deck in tests/cases/enc, made once."""
    found = {}

    def run(name):
        if name not in found:
            found[name] = ngspice.run(CASES / f"{name}.sp", tmp_path_factory.mktemp(name) / name)
        return found[name]

    return run


def measured_enc(run, prefix, part="noise"):
    """ENC in electrons: rms output noise over the peak of one electron."""
    per_electron = run.figure(f"{prefix}_peak_v") * enc.CHARGE / INJECTED
    return run.figure(f"{prefix}_{part}_v") / per_electron


def csa_model(case, ctot=CDET + CF):
    rf, rn = FEEDBACK[case]
    front = enc.Front(CDET, CF, TAU, rf=rf)
    return enc.noise(front, ctot, [enc.Source("thermal", "series", 4 * front.kt * rn), *enc.front_sources(front)])


def csa_model_without_rf_in_transfer(case):
    rf, rn = FEEDBACK[case]
    front = enc.Front(CDET, CF, TAU)
    sources = [enc.Source("thermal", "series", 4 * front.kt * rn), enc.Source("rf", "parallel", 4 * front.kt / rf)]
    return enc.noise(front, CDET + CF, sources)


def shaper_model(shaper):
    """Model output noise at shout in V^2, from the shaper's ENC and the real shaper's signal."""
    front = enc.Front(CDET, CF, TAU)
    signal = SHAPER.gain * enc.shaping(TAU, math.inf).peak / CF
    return enc.shaper_enc2(front, shaper) * signal**2


# The model takes the current that the deck printed, which test_leakage_holds_100pa holds
def leakage_model(temp, ileak):
    front = enc.Front(CDET, CF, TAU, ileak=ileak, rf=FEEDBACK["slow"][0], temp=temp)
    return front, enc.noise(front, CDET + CF, enc.front_sources(front))


# Ideal CSA

@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("case", FEEDBACK)
def test_csa_noise_equals_model(deck, case, part):
    run = deck("csa_noise")
    assert measured_enc(run, case, part) == pytest.approx(csa_model(case)[PARTS[part]], rel=0.05, abs=0)


@pytest.mark.parametrize("case", FEEDBACK)
def test_csa_peak_equals_model(deck, case):
    rf, _ = FEEDBACK[case]
    peak = deck("csa_noise").figure(f"{case}_peak_v") / INJECTED
    assert peak == pytest.approx(enc.shaping(TAU, rf * CF).peak / CF, rel=0.05, abs=0)


@pytest.mark.parametrize("case", FEEDBACK)
def test_csa_parts_swapped_miss(deck, case):
    run = deck("csa_noise")
    model = csa_model(case)
    assert 0.5 < model["thermal"] / model["rf"] < 0.9
    assert measured_enc(run, case, "series_noise") != pytest.approx(model["rf"], rel=0.05, abs=0)
    assert measured_enc(run, case, "parallel_noise") != pytest.approx(model["thermal"], rel=0.05, abs=0)


@pytest.mark.parametrize("case", FEEDBACK)
def test_csa_series_part_misses_without_cf_in_ctot(deck, case):
    series = measured_enc(deck("csa_noise"), case, "series_noise")
    assert series != pytest.approx(csa_model(case, ctot=CDET)["thermal"], rel=0.05, abs=0)


@pytest.mark.parametrize("part", PARTS)
def test_csa_model_misses_at_tau_f_of_tau_without_rf_in_the_transfer(deck, part):
    run = deck("csa_noise")
    model = csa_model_without_rf_in_transfer("fast")
    assert measured_enc(run, "fast", part) != pytest.approx(model[PARTS[part]], rel=0.05, abs=0)


def test_csa_peak_misses_one_over_e_at_tau_f_of_tau(deck):
    peak = deck("csa_noise").figure("fast_peak_v") / INJECTED
    assert peak != pytest.approx(1 / math.e / CF, rel=0.05, abs=0)


# Shaper alone

def kt_over(capacitance):
    return enc.BOLTZMANN * (27 + 273.15) / capacitance


def test_shaper_noise_equals_model_and_hand(deck):
    both = deck("shaper_noise").figure("both_noise_v") ** 2
    assert both == pytest.approx(shaper_model(SHAPER), rel=0.05, abs=0)
    assert both == pytest.approx(kt_over(SHAPER.c3) + kt_over(2 * SHAPER.c2), rel=0.05, abs=0)


def test_shaper_r3_alone_equals_kt_over_c3(deck):
    assert deck("shaper_noise").figure("r3_noise_v") ** 2 == pytest.approx(kt_over(SHAPER.c3), rel=0.05, abs=0)


def test_shaper_r2_alone_equals_kt_over_twice_c2(deck):
    assert deck("shaper_noise").figure("r2_noise_v") ** 2 == pytest.approx(kt_over(2 * SHAPER.c2), rel=0.05, abs=0)


def test_shaper_model_misses_with_c3_halved_or_r2_through_one_pole(deck):
    both = deck("shaper_noise").figure("both_noise_v") ** 2
    assert both != pytest.approx(shaper_model(replace(SHAPER, c3=SHAPER.c3 / 2)), rel=0.05, abs=0)
    assert both != pytest.approx(kt_over(SHAPER.c3) + kt_over(SHAPER.c2), rel=0.05, abs=0)


# Detector leakage

@pytest.mark.parametrize("corner", TEMPS)
def test_leakage_holds_100pa(deck, corner):
    assert deck("leakage_noise").figure(f"{corner}_leak_a") == pytest.approx(LEAKAGE, rel=0.05, abs=0)


@pytest.mark.parametrize("corner", TEMPS)
def test_leakage_with_default_eg_and_xti_leaves_100pa(deck, corner):
    assert deck("leakage_noise").figure(f"{corner}_plain_leak_a") != pytest.approx(LEAKAGE, rel=0.05, abs=0)


@pytest.mark.parametrize("corner", TEMPS)
def test_leakage_density_equals_model(deck, corner):
    run = deck("leakage_noise")
    front, _ = leakage_model(TEMPS[corner], run.figure(f"{corner}_leak_a"))
    assert run.figure(f"{corner}_density_hz") == 1e5
    assert run.figure(f"{corner}_density_a2") == pytest.approx(enc.front_sources(front)[0].density, rel=0.05, abs=0)


@pytest.mark.parametrize("corner", TEMPS)
def test_leakage_enc_equals_model_shot_term(deck, corner):
    run = deck("leakage_noise")
    _, model = leakage_model(TEMPS[corner], run.figure(f"{corner}_leak_a"))
    assert measured_enc(run, corner) == pytest.approx(model["shot"], rel=0.05, abs=0)


@pytest.mark.parametrize("corner", TEMPS)
def test_leakage_enc_misses_model_with_leakage_doubled(deck, corner):
    run = deck("leakage_noise")
    _, model = leakage_model(TEMPS[corner], 2 * run.figure(f"{corner}_leak_a"))
    assert measured_enc(run, corner) != pytest.approx(model["shot"], rel=0.05, abs=0)
