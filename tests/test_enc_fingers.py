import math
from dataclasses import replace
from pathlib import Path

import pytest

from gotsa import enc, kit, ngspice

CASES = Path(__file__).resolve().parent / "cases" / "enc"

# A small detector, so that M1's own Cgg is about half the input capacitance. Rf is the deck's, noiseless
# there, and sets tau_f at 200 tau.
FRONT = enc.Front(cdet=0.2e-12, cf=200e-15, tau=1e-6, rf=1e9)

# 30 fingers of 10 um, far from the optimiser's choice
M1 = enc.Input(300.0, 0.6, 25e-6)

# The deck's 1 uA, 1 ns pulse
INJECTED = 1e-15

CORNERS = ("tt", "ff_cold")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The model and the deck's figures at each corner, simulated once."""
    found = {}

    def run(corner_name):
        if corner_name not in found:
            corner = kit.corner(corner_name)
            result = enc.evaluate(FRONT, M1, corner_name, shaper=None)
            deck = (CASES / "m1_series_noise.sp").read_text().format(
                process=corner.process,
                temp=corner.temp,
                cdet=FRONT.cdet,
                cf=FRONT.cf,
                rf=FRONT.rf,
                width=M1.width,
                length=M1.length,
                fingers=M1.fingers,
                vds=f"{result.vds1:.6g}",
                current=M1.current,
            )
            folder = tmp_path_factory.mktemp(corner_name) / "m1_series_noise"
            found[corner_name] = result, ngspice.run(deck, folder).figures()
        return found[corner_name]

    return run


def measured_enc(figures):
    """ENC in electrons: rms output noise over the peak of one electron."""
    return figures["noise_v"] / (figures["peak_v"] * enc.CHARGE / INJECTED)


def series_enc(corner_name, vds1, cgg):
    """M1's thermal and flicker terms combined, rebuilt from the model's pieces around a given Cgg."""
    front = replace(FRONT, temp=kit.corner(corner_name).temp)
    point = enc.m1_point(M1, corner_name, vds1)
    gm = point["gm_id"] * M1.current
    sources = [
        enc.Source("thermal", "series", point["sid_per_um"] * M1.width / gm**2 + 4 * front.kt * enc.GATE_NETWORK_OHM),
        enc.Source("flicker", "series", point["sfl_per_um"] * M1.width / gm**2, kit.flicker_exponent("sg13_hv_nmos")),
    ]
    terms = enc.noise(front, front.cdet + front.cf + cgg, sources)
    return math.hypot(terms["thermal"], terms["flicker"])


@pytest.mark.parametrize("corner_name", CORNERS)
def test_loop_holds_m1_at_the_model_bias(bench, corner_name):
    result, figures = bench(corner_name)
    assert figures["m1_drain"] == pytest.approx(M1.current, rel=1e-3, abs=0)
    assert figures["m1_vds"] == pytest.approx(result.vds1, abs=1e-5)
    assert figures["m1_vgs"] == pytest.approx(result.point["vgs"], abs=1e-3)
    assert figures["m1_gm"] == pytest.approx(result.gm1, rel=0.01, abs=0)
    assert figures["m1_cgg"] == pytest.approx(result.cgg1, rel=0.01, abs=0)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_peak_equals_model(bench, corner_name):
    _, figures = bench(corner_name)
    peak = enc.shaping(FRONT.tau, FRONT.tau_f).peak / FRONT.cf * INJECTED
    assert figures["peak_v"] == pytest.approx(peak, rel=0.01, abs=0)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_series_enc_of_thirty_fingers_equals_model(bench, corner_name):
    result, figures = bench(corner_name)
    model = math.hypot(result.terms["thermal"], result.terms["flicker"])
    assert measured_enc(figures) == pytest.approx(model, rel=0.05, abs=0)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_cgg_scaled_from_one_finger_misses_the_thirty_finger_m1(bench, corner_name):
    result, figures = bench(corner_name)
    point = result.point
    assert series_enc(corner_name, result.vds1, result.cgg1) == pytest.approx(
        math.hypot(result.terms["thermal"], result.terms["flicker"]), rel=1e-9, abs=0)

    one_finger = point["cgg_per_um"] * enc.FINGER_UM + point["cgg_device"]
    wrong = series_enc(corner_name, result.vds1, one_finger * M1.fingers)
    assert wrong != pytest.approx(measured_enc(figures), rel=0.05, abs=0)
