import math
import tomllib
from pathlib import Path

import pytest
from scipy.optimize import brentq

from gotsa import bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "charge.sp"
STAND_IN = ROOT / "tests" / "cases" / "trim" / "csa.spice"

# What signoff puts ahead of the deck; the ideal stand-in needs no models
HEADER = ".temp 27\n.param vdd=3.3\n"

# The search's measures that signoff's may_fail lists
MAY_FAIL = set(bench.MAY_FAIL)

# Stand-in values
CF = 200e-15
RF = 100e6
SHAPER_GAIN = 1.8
BASELINE = 3.3 - 0.7
TRIM = (0.82, 0.94, 1.06, 1.18)


def replaced(text, old, new):
    assert text.count(old) >= 1, f"the stand-in has no {old}"
    return text.replace(old, new)


def run(folder, tau="1u", order=None, changes=()):
    """benches/charge.sp on the stand-in: its figures, each name with all its values, and its messages."""
    stand_in = replaced(STAND_IN.read_text(), ".param tau=1u", f".param tau={tau}")
    for old, new in changes:
        stand_in = replaced(stand_in, old, new)

    lines = DECK.read_text().splitlines()
    search = [number for number, line in enumerate(lines) if line.split()[:2] == ["foreach", "code"]]
    assert len(search) == 1, "the deck must run its codes from one foreach line"
    if order:
        lines[search[0]] = f"foreach code {order}"
    deck = lines[0] + "\n" + HEADER + stand_in + "\n".join(lines[1:]) + "\n"

    # A failed search measure reads as an ngspice error here, as it does in signoff without may_fail
    figures, output = bench.printed(deck, folder, MAY_FAIL)
    messages = [line for line in output.splitlines() if line.startswith(("charge:", "trim:"))]
    return figures, messages


def peak_s(tau):
    """Peaking time of the stand-in for a shaping time constant tau, in seconds.

    out steps by Q/Cf and decays with tf = Rf*Cf, and the shaper is -G*s*tau/(1 + s*tau)**2. With a = 1/tf and
    b = 1/tau, shout moves as b/(b - a)*t*exp(-b*t) + a/(b - a)**2*(exp(-b*t) - exp(-a*t)), which is t*exp(-t/tau)
    peaking at tau when tf is infinite. The peak is where its derivative crosses zero.
    """
    a, b = 1 / (RF * CF), 1 / tau

    def slope(t):
        return (b / (b - a) * math.exp(-b * t) * (1 - b * t)
                + a / (b - a) ** 2 * (a * math.exp(-a * t) - b * math.exp(-b * t)))

    return brentq(slope, 0.3 * tau, 1.5 * tau)


def nearest(tau):
    """The code whose peak by hand lies nearest 1 us, and its margin over the next nearest."""
    distances = sorted((abs(peak_s(factor * tau) - 1e-6), code) for code, factor in enumerate(TRIM))
    return distances[0][1], distances[1][0] - distances[0][0]


@pytest.mark.parametrize("order", ["0 1 2 3", "3 2 1 0", "2 0 3 1"])
def test_the_nearest_code_is_taken_in_any_order(order, tmp_path):
    code, margin = nearest(1.1e-6)
    assert code == 1 and margin > 50e-9

    figures, messages = run(tmp_path, tau="1.1u", order=order)
    assert messages == []
    assert figures["trim_code"] == [code]
    for each, factor in enumerate(TRIM):
        for charge in ("10f", "200f"):
            assert figures[f"search_code{each}_{charge}_us"][0] == pytest.approx(peak_s(factor * 1.1e-6) * 1e6,
                                                                                rel=0.03)


@pytest.mark.parametrize("tau, code", [("0.6u", 3), ("1.8u", 0)])
def test_the_nearest_code_is_taken_when_every_code_misses_the_window(tau, code, tmp_path):
    figures, messages = run(tmp_path, tau=tau)
    peaks = [figures[f"search_code{each}_10f_us"][0] for each in range(4)]
    assert all(peak < 0.85 for peak in peaks) or all(peak > 1.15 for peak in peaks)

    assert messages == []
    assert figures["trim_code"] == [code]
    assert figures["tpeak_us"] == pytest.approx([peaks[code]] * 2, rel=0.01)
    for name in ("gain_mv_fc", "rise_ns", "so_low_v", "ileak_a"):
        assert len(figures[name]) == 1


def test_no_pulse_at_shout_gives_no_peaking_time(tmp_path):
    figures, messages = run(tmp_path, changes=[("Ebuffer shout vss rc vss 1", "Ebuffer shout vss base vss 1")])
    for code in range(4):
        for charge in ("10f", "200f"):
            assert f"trim: trim code {code} skipped at {charge}, no pulse at shout" in messages
    assert messages[-1] == "charge: no trim code gave a peak, so no peaking time is printed"
    assert not any(name.startswith("tpeak") for name in figures)
    assert "trim_code" not in figures and "gain_mv_fc" not in figures


def test_a_code_whose_measure_fails_is_skipped_not_read_as_the_last_code(tmp_path):
    """The tp1 segments made eight times tau, so codes 2 and 3 peak past the window and their search_back fails
    right after code 1's has succeeded. Code 2 would be nearest otherwise."""
    assert nearest(0.95e-6)[0] == 2
    slow = ("{0.24*tau/1p}", "{8*tau/1p}")
    figures, messages = run(tmp_path, tau="0.95u", order="0 1 2 3", changes=[slow])
    assert messages == [f"trim: trim code {code} skipped at {charge}, its peak lies at the end of the window"
                        for code in (2, 3) for charge in ("10f", "200f")]
    assert not any(name.startswith(("search_code2", "search_code3")) for name in figures)
    assert figures["trim_code"] == [1]
    assert figures["tpeak_us"] == pytest.approx([peak_s(0.94 * 0.95e-6) * 1e6] * 2, rel=0.03)


def test_gain_and_peaking_time_against_the_stand_in_by_hand(tmp_path):
    figures, messages = run(tmp_path, tau="1u")
    assert messages == []
    assert figures["trim_code"] == [2]
    assert figures["gain_mv_fc"] == [pytest.approx(1e-15 / CF * 1e3, rel=0.02)]
    assert figures["tpeak_us"] == pytest.approx([peak_s(1.06e-6) * 1e6] * 2, rel=0.03)

    # 200 fC at a constant current over 1 ns, then the CR section's full step at so
    assert figures["rise_ns"] == [pytest.approx(0.8, rel=0.05)]
    assert figures["so_low_v"] == [pytest.approx(BASELINE - SHAPER_GAIN * 200e-15 / CF, rel=0.02)]
    assert figures["ileak_a"] == [pytest.approx(100e-12, rel=0.01)]


def test_the_worse_of_10_and_200_fc_picks_the_code(tmp_path):
    """out slews at full scale, so the 200 fC peak comes later than the 10 fC one. At this tau code 2 lies
    nearest 1 us at 10 fC, but its 200 fC peak lies further out than code 1's worse peak does."""
    slewing = ("Eamplifier out vss rest in 1e5",
               "Bamplifier vss out i=10u*tanh(1m*(v(rest)-v(in))/10u)\nRout out vss 100meg\nCout out vss 2p")
    figures, messages = run(tmp_path, tau="0.96u", changes=[slewing])
    assert messages == []
    small = [figures[f"search_code{code}_10f_us"][0] for code in range(4)]
    large = [figures[f"search_code{code}_200f_us"][0] for code in range(4)]
    assert min(range(4), key=lambda code: abs(small[code] - 1)) == 2
    worst = [max(abs(small[code] - 1), abs(large[code] - 1)) for code in range(4)]
    assert min(range(4), key=lambda code: worst[code]) == 1
    assert figures["trim_code"] == [1]


def test_signoff_lists_the_search_measures_in_may_fail():
    config = tomllib.loads((ROOT / "signoff" / "csa.toml").read_text())
    charge = [each for each in config["bench"] if each["name"] == "charge"]
    assert len(charge) == 1 and set(charge[0]["may_fail"]) == MAY_FAIL


def test_an_error_other_than_a_listed_measure_fails(tmp_path):
    deck = "* broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nmeas dc missing find v(a) at=1\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        bench.printed(deck, tmp_path, MAY_FAIL)


def test_a_bench_that_does_not_exist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no bench"):
        bench.deck_figures("nokit_bench", "tt", tmp_path)
