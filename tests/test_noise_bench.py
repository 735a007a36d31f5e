import math
import re
from pathlib import Path

import pytest

from gotsa import bench, enc, ngspice, noise_groups

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STAND_IN = ROOT / "tests" / "cases" / "trim" / "csa.spice"
TOTALS = ROOT / "tests" / "cases" / "noise" / "totals.txt"

# What signoff puts ahead of the deck; the ideal stand-in needs no models
HEADER = ".temp 27\n.param vdd=3.3\n"
MAY_FAIL = set(bench.MAY_FAIL)

# Stand-in values: at tau = 1 us the search takes code 2, whose sections have 1.06 us
CF = 200e-15
TAU = 1.06e-6
KT = enc.BOLTZMANN * 300.15


def stand_in(rf="100meg", rn=None, changes=()):
    """The ideal channel with only Rf noisy, and Rn at the amplifier's input when given.

    ngspice leaves an ideal switch open in .noise whatever its control, so each trim switch becomes a
    noiseless conductance that the trim input sets.
    """
    text = STAND_IN.read_text()
    text = re.sub(r"^(R[23]\w* .*)$", r"\1 noisy=0", text, flags=re.M)
    text = re.sub(r"^S(\w+) (\w+) (\w+) vdd (tp[01]) shorted$",
                  r"B\1 \2 \3 i=v(\2,\3)*(v(vdd,\4) > 1.5 ? 1e3 : 1e-12)", text, flags=re.M)
    text = text.replace("Rf fb in 100meg", f"Rf fb in {rf}")
    if rn is not None:
        text = text.replace("Eamplifier out vss rest in 1e5", f"Rn in gate {rn}\nEamplifier out vss rest gate 1e5")
    for old, new in changes:
        assert old in text, f"the stand-in has no {old}"
        text = text.replace(old, new)
    return text


def run(name, folder, **values):
    """benches/NAME.sp on the stand-in with a leakage too small to count. The stand-in has no M1, so the
    probe of its gm is left out."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    lines = [line for line in lines if "gm1_s" not in line]
    body = "\n".join(lines[1:]).replace(".param cdet=1p ileak=100p", ".param cdet=1p ileak=1e-21")
    deck = lines[0] + "\n" + HEADER + stand_in(**values) + body + "\n"
    return bench.printed(deck, folder, MAY_FAIL)


def rf_enc(rf, tau=TAU):
    """ENC of Rf alone by hand: e^2/8 4kT/Rf tau, with the index that tau_f = Rf Cf leaves."""
    index = enc.parallel_index(tau, rf * CF)
    return math.sqrt(4 * KT / rf * tau * index) / enc.CHARGE


def test_rf_alone_gives_the_hand_figure(tmp_path):
    figures, _ = run("noise", tmp_path)
    assert figures["trim_code"] == [2]
    assert figures["enc_e"] == [pytest.approx(rf_enc(100e6), rel=0.02)]

    # The index lies within 6% of e^2/8 here, so a spectrum one-sided twice or V taken for V^2 shows
    assert enc.parallel_index(TAU, 100e6 * CF) / enc.WHITE_INDEX == pytest.approx(1, abs=0.06)


def test_rf_alone_scales_as_one_over_root_rf(tmp_path):
    figures, _ = run("noise", tmp_path, rf="1g")
    assert figures["enc_e"] == [pytest.approx(rf_enc(1e9), rel=0.02)]


def test_the_peak_per_electron_is_that_of_the_shaper_by_hand(tmp_path):
    """1 fC steps out by 5 mV; the CR-RC of gain 1.8 gives 1.8 * Q/Cf / e at its peak, less what tau_f takes."""
    figures, _ = run("noise", tmp_path)
    shape = enc.shaping(TAU, 100e6 * CF)
    expected = 1.8 * enc.CHARGE / CF * shape.peak
    assert figures["signal_v_e"] == [pytest.approx(expected, rel=0.02)]


def series_enc(cdet, rn, rf):
    front = enc.Front(cdet=cdet, cf=CF, tau=TAU, rf=rf)
    sources = [enc.Source("thermal", "series", 4 * KT * rn), enc.Source("rf", "parallel", 4 * KT / rf)]
    return enc.noise(front, cdet + CF, sources)["total"]


def test_slope_of_a_series_resistor_against_the_model(tmp_path):
    figures, _ = run("slope", tmp_path, rn="2k")
    low, high = series_enc(0.2e-12, 2e3, 100e6), series_enc(2e-12, 2e3, 100e6)
    assert figures["enc_low_e"] == [pytest.approx(low, rel=0.02)]
    assert figures["enc_high_e"] == [pytest.approx(high, rel=0.02)]
    assert figures["slope_e_pf"] == [pytest.approx((high - low) / 1.8, rel=0.03)]


NO_PULSE = [("Ebuffer shout vss rc vss 1", "Ebuffer shout vss base vss 1")]


def test_no_pulse_at_shout_gives_no_enc(tmp_path):
    figures, output = run("noise", tmp_path, changes=NO_PULSE)
    assert "noise: no trim code gave a peak, so no ENC is printed" in output
    assert "enc_e" not in figures and "signal_v_e" not in figures


def test_no_pulse_at_shout_gives_no_slope(tmp_path):
    figures, output = run("slope", tmp_path, changes=NO_PULSE)
    for detector in ("0.2p", "2p"):
        assert f"slope: no trim code gave a peak at Cdet {detector}, so no ENC is printed" in output
    assert not {"enc_low_e", "enc_high_e", "slope_e_pf"} & set(figures)


def search(name):
    """The trim search of a deck, from its first comment line to the end of its foreach."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.strip().startswith("* Trim search:"))
    end = next(number for number, line in enumerate(lines) if number > start and line.strip() == "if trim_code lt 0")
    return [line.strip() for line in lines[start:end] if line.strip()]


@pytest.mark.parametrize("name", ["noise", "slope"])
def test_the_trim_search_is_the_charge_bench_s(name):
    assert search(name) == search("charge")


# Groups of the per-source totals

def line(name, value):
    return f"onoise_total_{name} = {value:e}"


def totals(entries, total=None):
    if total is None:
        total = math.sqrt(sum(value**2 for _, value in entries))
    return "\n".join([line(name, value) for name, value in entries] + [f"onoise_total = {total:e}"]) + "\n"


M1 = "n.xdut.xinput.xm1.nsg13_hv_nmos"
MBN = "n.xdut.xbias.xmbn2.nsg13_hv_nmos"


def test_groups_take_the_parts_not_ngspice_s_device_sums():
    """ngspice's sum for a device need not be the root sum of its parts; the parts add up to the total."""
    entries = [(M1, 9e-6), (M1 + "_idid", 3e-6), (M1 + "_flicker", 0.0), (M1 + "_flicker", 4e-6),
               (MBN, 1e-6), (MBN + "_idid", 1e-6), ("ddetector", 2e-6), ("ddetector_id", 2e-6)]
    text = totals(entries, total=math.sqrt(3e-6**2 + 4e-6**2 + 1e-6**2 + 2e-6**2))
    found = noise_groups.groups(text, 1e-9)
    assert found["m1"] == pytest.approx(5e3)
    assert found["bias"] == pytest.approx(1e3)
    assert found["detector"] == pytest.approx(2e3)
    assert found["rest"] == 0


@pytest.mark.parametrize("name, group", [
    ("n.xdut.xamp.xm3.nsg13_hv_pmos_idid", "mirror"),
    ("n.xdut.xamp.xm4.nsg13_hv_pmos_idid", "rest"),
    ("n.xdut.xbias.xmpn.nsg13_hv_pmos_idid", "bias"),
    ("n.xdut.xbias.xmbn2.nsg13_hv_nmos_idid", "bias"),
    ("n.xdut.xbias.xmln3.nsg13_hv_nmos_idid", "bias"),
    ("n.xdut.xbias.xrb1.nr1_body thermal noise", "bias"),
    ("n.xdut.xbias.xmfp.nsg13_hv_pmos_idid", "gate"),
    ("n.xdut.xbias.xmfp.nsg13_hv_pmos_igig", "gate"),
    ("n.xdut.xbias.xmrs.nsg13_hv_pmos_idid", "gate"),
    ("n.xdut.xbias.xmpr.nsg13_hv_pmos_idid", "gate"),
    ("n.xdut.xshaper.xmrs.nsg13_hv_nmos_idid", "shaper_amplifier"),
    ("n.xdut.xbias.xmps.nsg13_hv_pmos_idid", "shaper_amplifier"),
    ("n.xdut.xfeedback.xmf.nsg13_hv_nmos_idid", "mf"),
    ("n.xdut.xfeedback.xmr.nsg13_hv_nmos_idid", "gate"),
    ("n.xdut.xshaper.xr2c3.nr1_body thermal noise", "shaper_resistors"),
    ("n.xdut.xshaper.xsw3a.nsg13_hv_pmos_idid", "shaper_resistors"),
    ("n.xdut.xshaper.xmsn.nsg13_hv_nmos_idid", "shaper_amplifier"),
])
def test_each_source_falls_in_its_group(name, group):
    assert noise_groups.group_of(name) == group


def test_a_committed_bench_s_totals_add_up():
    """Totals of the noise bench at tt, as ngspice wrote them (tests/cases/noise)."""
    found = noise_groups.groups(TOTALS.read_text(), 4.708797e-07)
    assert math.sqrt(sum(value**2 for value in found.values())) == pytest.approx(312.04, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (totals([(M1, 1e-6)]).replace("onoise_total = ", "onoise_total = abc"), "not a number"),
    (line(M1, 1e-6) + "\nonoise_total = nan\n", "is nan"),
    (line(M1, 1e-6) + "\n", "no onoise_total"),
    ("onoise_total = 1e-6\n", "no source"),
    (totals([(M1, 1e-6)], total=1.2e-6), "add up"),
    (totals([(M1, 1e-6)]) + "onoise_total_broken\n", "can't read"),
])
def test_garbled_or_partial_totals_fail(text, message):
    with pytest.raises(noise_groups.GroupError, match=message):
        noise_groups.groups(text, 1e-9)


@pytest.mark.parametrize("total, holds", [(1.0009e-6, True), (0.9991e-6, True), (1.0011e-6, False),
                                          (0.9989e-6, False)])
def test_the_groups_must_add_up_within_0_1_percent(total, holds):
    text = totals([(M1, 1e-6)], total=total)
    if holds:
        assert noise_groups.groups(text, 1e-9)["m1"] == pytest.approx(1e3)
    else:
        with pytest.raises(noise_groups.GroupError, match="add up"):
            noise_groups.groups(text, 1e-9)


@pytest.mark.parametrize("signal", [0.0, -1e-9, math.nan])
def test_a_peak_that_is_not_positive_fails(signal):
    with pytest.raises(noise_groups.GroupError, match="positive"):
        noise_groups.groups(totals([(M1, 1e-6)]), signal)


def test_the_script_fails_without_its_files_or_with_two_signals(tmp_path, capsys):
    assert noise_groups.main([str(tmp_path)]) == 1
    (tmp_path / noise_groups.TOTALS).write_text(totals([(M1, 1e-6)]))
    assert noise_groups.main([str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("signal_v_e = 1e-9\nsignal_v_e = 2e-9\n")
    assert noise_groups.main([str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("signal_v_e = 1e-9\n")
    assert noise_groups.main([str(tmp_path)]) == 0
    assert "enc_m1_e = 1000" in capsys.readouterr().out


# gotsa crossing of the noise bench

def crossing(tmp_path, monkeypatch, found, totals_text=None):
    folder = tmp_path / "noise_ss_hot_bcs"
    folder.mkdir()
    if totals_text is not None:
        (folder / noise_groups.TOTALS).write_text(totals_text)
    monkeypatch.setattr(bench, "deck_figures", lambda name, corner, where: found)
    args = type("Args", (), {"bench": "noise", "case": "ss_hot_bcs", "out": str(tmp_path)})
    return bench.crossing_main(args)


def test_a_noise_crossing_prints_the_groups(tmp_path, monkeypatch, capsys):
    assert crossing(tmp_path, monkeypatch, {"enc_e": [1e3], "signal_v_e": [1e-9]}, totals([(M1, 1e-6)])) == 0
    assert "noise ss_hot_bcs: enc_m1_e = 1000" in capsys.readouterr().out


@pytest.mark.parametrize("found, text", [({"enc_e": [1e3]}, totals([(M1, 1e-6)])),
                                         ({"enc_e": [1e3], "signal_v_e": [1e-9]}, None)])
def test_a_noise_crossing_without_its_signal_or_totals_fails(found, text, tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError):
        crossing(tmp_path, monkeypatch, found, text)
