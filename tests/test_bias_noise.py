import math
import re
import shutil

import numpy as np
import pytest

from gotsa import bias_noise, enc, sizer, sizes



@pytest.fixture(scope="module")
def channel():
    return sizes.load()


@pytest.fixture(scope="module")
def run(channel, tmp_path_factory):
    """The .noise of the committed csa_bias at tt: its folder and what read() gives."""
    folder = tmp_path_factory.mktemp("bias_noise") / "tt"
    cell = bias_noise.cell(sizer.needs_of(channel), channel["csa_bias"])
    return folder, bias_noise.run(cell, "tt", folder, mf=channel["csa_feedback"]["MF"])


def stack_density(folder, line, pattern):
    """The density at one line of the sources whose names match pattern, from the run's rawfile."""
    names, values = bias_noise.read_raw(folder / bias_noise.spectrum_file(line))
    sources = [name.removeprefix("onoise_") for name in names if name.startswith("onoise_")]
    sums = {name for name in sources if any(other.startswith(name + "_") for other in sources)}
    picked = [column for column, name in enumerate(names)
              if re.match(pattern, name.removeprefix("onoise_")) and name.removeprefix("onoise_") not in sums]
    assert picked, f"no source matches {pattern}"
    return values[:, 0], (values[:, picked] ** 2).sum(axis=1)


def test_every_line_has_a_density_over_the_band(run):
    _, lines = run
    assert set(lines.voltage) == set(enc.LINE_TERMS)
    for spectrum in [*lines.voltage.values(), lines.feed, lines.feed_own]:
        assert len(spectrum.frequency) == bias_noise.POINTS and min(spectrum.density) > 0


def test_the_vbn_filter_s_stack_gives_kt_over_c_by_hand(run, channel):
    # The stack sits at VDS = 0, in thermal equilibrium, so its noise on the filter's capacitor is kT/C
    # whatever its resistance; M5's gate adds a few percent to C
    folder, _ = run
    frequency, density = stack_density(folder, "vbn", r"n\.xbias\.xmln\d*\.")
    capacitance = channel["csa_bias"]["CLN"].value
    kt = enc.BOLTZMANN * 300.15
    assert np.trapezoid(density, frequency) == pytest.approx(kt / capacitance, rel=0.1)


def test_the_gate_line_to_in_capacitance_holds_the_follower_s_whole_gate(run):
    # MFP's well and source are the gate line, so its whole gate, about Cox W L of 18 by 2 um, couples to in
    _, lines = run
    cox = 3.9 * 8.854e-12 / 7.4e-9 * 1e-12
    assert lines.in_capacitance == pytest.approx(cox * 18 * 2, rel=0.25)


def test_the_feed_s_own_devices_are_kept_apart(run):
    folder, lines = run
    frequency, own = stack_density(folder, "feed", r"n\.xbias\.xm[pq]s\.")
    scale = np.asarray(lines.feed_own.density) / own
    assert scale == pytest.approx(np.full(len(frequency), scale[0]), rel=1e-9)


@pytest.mark.parametrize("name, group", [("n.xbias.xmfp.nsg13_hv_pmos_idid", "gate"),
                                         ("n.xmr.nsg13_hv_nmos_idid", "gate"),
                                         ("n.xbias.xmln3.nsg13_hv_nmos_idid", "bias"),
                                         ("n.xbias.xmqs.nsg13_hv_pmos_flicker", "shaper_amplifier"),
                                         ("n.xm5.nsg13_hv_nmos_idid", None),
                                         ("n.xmsb.nsg13_hv_nmos_idid", None)])
def test_each_source_of_the_bench_takes_the_channel_s_group(name, group):
    assert bias_noise.source_group(name) == group


# A run that is missing or garbled

def truncated(path):
    path.write_bytes(path.read_bytes()[:-8])


def header(path):
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:", 1))


def variables(path):
    path.write_bytes(path.read_bytes().replace(b"\n\t1\t", b"\n\t7\t", 1))


def not_binary(path):
    path.write_bytes(path.read_bytes().replace(b"Binary:\n", b"Values:\n", 1))


def unequal(path):
    # One source of the rawfile doubled, so that the sources no longer add up to ngspice's density
    names, values = bias_noise.read_raw(path)
    column = next(number for number, name in enumerate(names) if name.endswith("xmfp.nsg13_hv_pmos_idid"))
    head, _, body = path.read_bytes().partition(b"Binary:\n")
    values = values.copy()
    values[:, column] *= 10
    path.write_bytes(head + b"Binary:\n" + values.astype("<f8").tobytes())


def no_figure(path):
    path.write_text(path.read_text().replace("in_capacitance = ", "in_cap = "))


def nan_figure(path):
    path.write_text(re.sub(r"^foot_conductance = \S+", "foot_conductance = nan", path.read_text(), flags=re.M))


BROKEN = {
    "missing": ("spectrum_vbc.raw", None, "is missing"),
    "truncated": ("spectrum_vbn.raw", truncated, "bytes of data"),
    "header": ("spectrum_vcasc.raw", header, "header"),
    "variables": ("spectrum_vbp.raw", variables, "variable line"),
    "not binary": ("spectrum_gate.raw", not_binary, "not a binary rawfile"),
    "unequal": ("spectrum_gate.raw", unequal, "do not add up"),
    "no log": ("ngspice.log", None, "is missing"),
    "no figure": ("ngspice.log", no_figure, "no positive in_capacitance"),
    "nan figure": ("ngspice.log", nan_figure, "no positive foot_conductance"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_a_missing_or_garbled_run_fails(case, run, tmp_path):
    folder, lines = run
    copy = tmp_path / "run"
    shutil.copytree(folder, copy)
    name, change, message = BROKEN[case]
    if change is None:
        (copy / name).unlink()
    else:
        change(copy / name)
    with pytest.raises(bias_noise.BiasNoiseError, match=message):
        bias_noise.read(copy, lines.mf)


def test_an_untouched_copy_reads_as_the_run(run, tmp_path):
    folder, lines = run
    shutil.copytree(folder, tmp_path / "run")
    again = bias_noise.read(tmp_path / "run", lines.mf)
    assert again.voltage["vbn"].density == lines.voltage["vbn"].density
    assert math.isclose(again.in_capacitance, lines.in_capacitance)
