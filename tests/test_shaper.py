import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from gotsa import bench, enc, kit, ngspice, shaper, sizes
from gotsa.netlist import FOLDER

ROOT = Path(__file__).resolve().parent.parent

# The trim code each corner takes in the charge bench
CODE = {"tt": 1, "ss_hot": 0, "ff_cold": 3}


@pytest.fixture(scope="module")
def elements():
    return sizes.load()["shaper"]


def alone(body, ideal=False):
    """The shaper cell by itself, driven at out, its bias fed by an ideal source."""
    cell = (Path(FOLDER) / "shaper.spice").read_text()
    if ideal:
        # MSP and MSN give way to a high-gain amplifier resting where MSP rests
        kept = [line for line in cell.splitlines() if not line.startswith(("XMSP ", "XMSN "))]
        kept.insert(-1, "Eamp so 0 vrest vg 1e5\nVrest vrest 0 {rest}")
        cell = "\n".join(kept) + "\n"
    elements = sizes.load()["shaper"]
    return cell + f"""
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Xshaper vdd vss out shout tp0 tp1 vbs por shaper
Ifeed vdd vbs {elements['MSB'].current:g}
Vpor por vss 0
Cload shout vss 100f
""" + body


def trim(code):
    return f"Vtrim0 tp0 vss {{vdd*{code & 1}}}\nVtrim1 tp1 vss {{vdd*{code >> 1}}}\n"


def run(corner, deck, folder, **params):
    text = "* shaper by itself\n" + bench.header(corner)
    text += "".join(f".param {name}={value}\n" for name, value in params.items()) + deck
    return ngspice.run(text, folder).figures()


def step(amplitude, code):
    """The peak at shout, in V per V at out, for a 150 ns ramp at out, and the least level of so."""
    return trim(code) + f"""Vstep out 0 dc 1 pwl(0 1 1u 1 1.15u {{1+{amplitude}}})
.options reltol=1e-4 abstol=1e-14 chgtol=1e-18
.control
tran 1n 6u 0 2n
let base = v(shout)[0]
meas tran low min v(shout) from=1u to=6u
let peak = (base - low) / {amplitude}
meas tran least min v(xshaper.so) from=1u to=6u
print peak least
.endc
.end
"""


def noise(code):
    """Integrated noise at shout, 1 Hz to 100 MHz, with out held."""
    return trim(code) + """Vstep out 0 dc 1 ac 1
.control
noise v(shout) vstep dec 40 1 100meg
setplot noise2
let total = onoise_total
print total
.endc
.end
"""


def measured_enc(corner, code, folder, ideal=False, rest=None):
    """ENC of the shaper alone: its noise at shout over the peak of one electron at out (q/Cf)."""
    cf = sizes.load()["csa_feedback"]["CF"].value * sizes.MIM_SCALE[kit.corner(corner).cap]
    params = {"rest": rest} if ideal else {}
    total = run(corner, alone(noise(code), ideal), folder / "noise", **params)["total"]
    peak = run(corner, alone(step(0.01, code), ideal), folder / "step", **params)["peak"]
    return total / (peak * enc.CHARGE / cf)


def model(elements, corner_name, code):
    corner = kit.corner(corner_name)
    tau = shaper.tau(elements, corner, code)
    cf = sizes.load()["csa_feedback"]["CF"].value * sizes.MIM_SCALE[corner.cap]
    front = enc.Front(cdet=1e-12, cf=cf, tau=tau, ileak=100e-12, temp=corner.temp)
    front = replace(front, rf=math.inf)
    amplifier = shaper.amplifier(elements, corner)
    resistors = math.sqrt(enc.shaper_enc2(front, amplifier)) / enc.CHARGE
    return resistors, math.sqrt(enc.amplifier_enc2(front, amplifier)) / enc.CHARGE


@pytest.mark.parametrize("corner", ("tt", "ss_hot"))
def test_model_shaper_terms_against_noise_of_the_cell(corner, elements, tmp_path):
    code = CODE[corner]
    total = measured_enc(corner, code, tmp_path / "real")
    rest = shaper.rest(elements, kit.corner(corner))
    resistors = measured_enc(corner, code, tmp_path / "ideal", ideal=True, rest=f"{rest:.4f}")
    amplifier = math.sqrt(max(total**2 - resistors**2, 0.0))
    predicted_resistors, predicted_amplifier = model(elements, corner, code)
    assert predicted_resistors == pytest.approx(resistors, rel=0.3)
    assert predicted_amplifier == pytest.approx(amplifier, rel=0.3)
    assert math.hypot(predicted_resistors, predicted_amplifier) == pytest.approx(total, rel=0.3)


def test_rc_term_is_kt_over_c():
    front = enc.Front(cdet=1e-12, cf=200e-15, tau=1e-6, ileak=100e-12)
    network = enc.Shaper(c3=2e-12, cload=100e-15)
    variance = 4 * front.kt * enc.rc_ohm(front, network) * enc.shaping(front.tau, front.tau_f).integral("rc")
    assert variance == pytest.approx(front.kt / 2.1e-12, rel=0.01)


def test_shaper_carries_a_full_scale_step_at_ss_hot(tmp_path):
    small = run("ss_hot", alone(step(0.055, CODE["ss_hot"])), tmp_path / "small")
    large = run("ss_hot", alone(step(1.1, CODE["ss_hot"])), tmp_path / "large")
    assert large["peak"] == pytest.approx(small["peak"], rel=0.005)
    assert large["least"] > shaper.RAIL_ROOM


@pytest.mark.parametrize("corner", ("tt", "ss_hot", "ff_cold"))
def test_switches_below_one_percent_of_their_segment(corner, elements, tmp_path):
    """Each switch on, 1 uA through it with its far end at the largest signal's level there."""
    case = kit.corner(corner)
    low = shaper.lowest(elements, case, 200e-15)
    rest = shaper.rest(elements, case)
    # shout peaks about 1/e of the amplifier's step below rest; the virtual ground stays at rest
    levels = {"SW2A": rest, "SW2B": rest, "SW3A": rest - (rest - low) / math.e, "SW3B": rest - (rest - low) / math.e}
    lines = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0"]
    for name, level in levels.items():
        lines.append(elements[name].spice(name, f"{name.lower()}_d", "vss", f"{name.lower()}_s", "vdd"))
        lines.append(f"V{name} {name.lower()}_s 0 {level:.4f}")
        lines.append(f"I{name} {name.lower()}_s {name.lower()}_d 1u")
    lines += [".control", "op"]
    lines += [f"let on_{name.lower()} = v({name.lower()}_s) - v({name.lower()}_d)" for name in levels]
    lines += [f"print on_{name.lower()}" for name in levels] + [".endc", ".end", ""]
    found = run(corner, "\n".join(lines), tmp_path)
    for name in levels:
        segment = shaper.resistance(elements[name.replace("SW", "R")], case)
        assert found[f"on_{name.lower()}"] / 1e-6 < 0.01 * segment, name


@pytest.mark.parametrize("corner", ("tt", "ss_hot", "ff_cold"))
def test_amplifier_input_saturated_at_rest(corner, tmp_path):
    deck = alone(trim(CODE[corner]) + """Vstep out 0 dc 1
.control
op
let room_p = abs(@n.xshaper.xmsp.nsg13_hv_pmos[vds]) - abs(@n.xshaper.xmsp.nsg13_hv_pmos[vdss])
let room_n = abs(@n.xshaper.xmsn.nsg13_hv_nmos[vds]) - abs(@n.xshaper.xmsn.nsg13_hv_nmos[vdss])
print room_p room_n
.endc
.end
""")
    found = run(corner, deck, tmp_path)
    assert found["room_p"] > 0.1
    assert found["room_n"] > 0.1


def test_sizes_read_back_with_the_trim_ratios(elements):
    case = kit.corner("tt")
    taus = [shaper.tau(elements, case, code) for code in range(4)]
    nominal = taus[0] / shaper.BASE
    assert np.allclose(np.array(taus) / nominal, [0.80, 0.93, 1.06, 1.19], atol=0.01)
    assert elements["C1"].value / elements["C2"].value == pytest.approx(shaper.GAIN, rel=0.02)


def test_missing_element_fails():
    cells = sizes.load()["shaper"]
    broken = {name: value for name, value in cells.items() if name != "MSN"}
    with pytest.raises(shaper.ShaperError, match="MSN"):
        shaper.lines(broken)


@pytest.fixture(scope="module")
def charge_tt(tmp_path_factory):
    return bench.deck_figures("charge", "tt", tmp_path_factory.mktemp("charge"))


def capacitance(cell, prefix):
    """Sum of the cap_cmim units whose instance names start with prefix, read from a cell's netlist."""
    total = 0.0
    for line in (Path(FOLDER) / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix) and "cap_cmim" in words:
            width = float(words[4].removeprefix("w=").removesuffix("u"))
            length = float(words[5].removeprefix("l=").removesuffix("u"))
            total += sizes.mim_capacitance(width, length)
    return total


def test_gain_against_one_over_cf(charge_tt):
    cf = capacitance("csa_feedback", "XCF")
    assert charge_tt["gain_mv_fc"] == [pytest.approx(1e-15 / cf * 1e3, rel=0.05)]


def test_peaking_time_against_the_cr_rc_by_hand(charge_tt, elements):
    """The CR's tau lengthens by (1 + C1/C2) over the amplifier's gain; the RC's is R3 (C3 + load)."""
    code = int(charge_tt["trim_code"][0])
    case = kit.corner("tt")
    cr = shaper.tau(elements, case, code)
    gain = shaper.amplifier(elements, case).loop_gain
    cr *= 1 + (1 + capacitance("shaper", "XC1") / capacitance("shaper", "XC2")) / gain
    r3 = ["R3C"] + (["R3A"] if code & 1 else []) + (["R3B"] if code & 2 else [])
    rc = sum(shaper.resistance(elements[name], case) for name in r3) * (capacitance("shaper", "XC3") + 100e-15)
    peak = math.log(cr / rc) * cr * rc / (cr - rc)
    assert charge_tt["tpeak_us"][0] == pytest.approx(peak * 1e6, rel=0.1)
