import importlib.util
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gotsa import bias, bias_noise, enc, sizer, sizes

CASE = Path(__file__).resolve().parent / "cases" / "enc_bench"
FIGURES = tomllib.loads((CASE / "figures.toml").read_text())
TOTAL_BOUND, GROUP_BOUND = 1.1, 1.15


def script():
    spec = importlib.util.spec_from_file_location("make_enc_bench", CASE / "make.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_bench_figures_are_those_of_the_committed_netlists():
    assert FIGURES["netlists"] == script().fingerprint(), "run tests/cases/enc_bench/make.py again"


@pytest.fixture(scope="module")
def channel():
    return sizes.load()


@pytest.fixture(scope="module")
def figures(channel):
    return bias.predict(sizer.needs_of(channel), channel["csa_bias"])


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("bias_noise")


@pytest.fixture(scope="module")
def lines(channel, figures, folder):
    cell = bias_noise.cell(sizer.needs_of(channel), channel["csa_bias"], predicted=figures)
    return bias_noise.corners(cell, folder, ("tt", "ss_hot"), mf=channel["csa_feedback"]["MF"])


def model(channel, figures, corner, lines=None):
    return sizer.sized_enc(channel, corner, lines, figures=figures)


def within(ratio, bound):
    return 1 / bound <= ratio <= bound


def test_the_model_with_its_lines_holds_the_bench_s_total_gate_and_bias_at_tt(channel, figures, lines):
    terms = model(channel, figures, "tt", lines["tt"]).terms
    bench = FIGURES["tt"]
    bias_terms = np.hypot.reduce([terms[name] for name in enc.TERMS if name.startswith("bias_")])
    assert within(bench["enc_e"] / terms["total"], TOTAL_BOUND)
    assert within(bench["gate"] / terms["gate"], GROUP_BOUND)
    assert within(bench["bias"] / bias_terms, GROUP_BOUND)


def test_without_its_lines_the_model_has_no_gate_or_bias_term(channel, figures):
    # The bench's gate and bias groups hold 5% of its noise power at tt, so they do not decide the total's bound
    # on their own; without the lines their terms are zero and agree fails them
    terms = model(channel, figures, "tt").terms
    assert all(terms[name] == 0 for name in enc.TERMS if name.startswith("bias_") or name == "gate")
    bench = FIGURES["tt"]
    assert (bench["gate"] ** 2 + bench["bias"] ** 2) / bench["enc_e"] ** 2 == pytest.approx(0.054, abs=0.005)


def test_without_the_capacitance_of_the_gate_line_to_in_the_gate_term_misses(channel, figures, lines):
    # Mf's gm at the leakage alone gives about 2 e-
    alone = replace(lines["tt"], in_capacitance=0.0)
    assert model(channel, figures, "tt", alone).terms["gate"] < FIGURES["tt"]["gate"] / 10


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_the_amplifier_term_holds_the_bench_s_shaper_amplifier(channel, figures, lines, corner):
    terms = model(channel, figures, corner, lines[corner]).terms
    assert within(FIGURES[corner]["shaper_amplifier"] / terms["amplifier"], GROUP_BOUND)


def test_without_the_stack_s_foot_the_amplifier_term_misses_at_ss_hot(channel, figures, lines, monkeypatch):
    plain = sizer.shaper.amplifier

    def footless(*args, **kwargs):
        return replace(plain(*args, **kwargs), stack_white=0.0, stack_flicker=0.0)

    monkeypatch.setattr(sizer.shaper, "amplifier", footless)
    quiet = replace(lines["ss_hot"], feed_own=lines["ss_hot"].feed_own.scaled(0.0))
    terms = model(channel, figures, "ss_hot", quiet).terms
    assert not within(FIGURES["ss_hot"]["shaper_amplifier"] / terms["amplifier"], GROUP_BOUND)


def test_the_vbn_term_against_the_filter_s_share_of_the_noise_bench(channel, figures, lines, folder):
    # The model's vbn term from the vbn stack's own density at vbn, against that stack's share of the bench
    names, values = bias_noise.read_raw(folder / "tt" / bias_noise.spectrum_file("vbn"))
    sources = [name.removeprefix("onoise_") for name in names]
    sums = {name for name in sources if any(other.startswith(name + "_") for other in sources)}
    picked = [column for column, name in enumerate(sources)
              if re.match(r"n\.xbias\.xmln\d*\.", name) and name not in sums]
    stack = enc.Spectrum(values[:, 0], (values[:, picked] ** 2).sum(axis=1))
    zero = stack.scaled(0.0)
    only = enc.Lines({line: stack if line == "vbn" else zero for line in enc.LINE_TERMS}, zero, zero, 0.0,
                     lines["tt"].mf)
    term = model(channel, figures, "tt", only).terms["bias_vbn"]
    assert term == pytest.approx(FIGURES["tt"]["vbn_stack_e"], rel=0.05)
