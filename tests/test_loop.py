import functools
import math
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import gotsa
from gotsa import kit, loop, ngspice, tables
from gotsa.loop import LoopError, MarginError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
TABLES = ROOT / "tests" / "cases" / "gmid"

# Each device of amp.sp: type, finger width (um), fingers and L (um)
SIZES = {
    "M1": ("nmos", 10.0, 17, 0.55),
    "M8": ("nmos", 10.0, 2, 1.0),
    "M2": ("pmos", 2.0, 4, 5.0),
    "M3": ("pmos", 2.0, 1, 5.0),
    "M4": ("pmos", 2.0, 2, 1.0),
    "M5": ("nmos", 2.0, 1, 5.0),
    "M7": ("nmos", 10.0, 2, 1.0),
    "M6": ("pmos", 2.0, 4, 2.0),
}
PASSIVES = {"cm": 0.6e-12, "rm": 20e3, "cf": 200e-15, "rf": 35e6, "c1": 1.8e-12}
CDETS = {"0.2p": 0.2e-12, "2p": 2e-12}
CORNERS = ("tt", "ss_hot", "ff_cold")
POINTS = [(corner, cdet) for corner in CORNERS for cdet in CDETS]

# The issue allows 30% in phase margin. The model stays within 1 deg and 4% in fc of the probe at every
# point, short only of the mirror's intrinsic transcapacitances, so tighter limits are held to catch a
# regression.
PM_TOLERANCE_DEG = 1.5
FC_TOLERANCE = 0.05

# Figures of a network near the amplifier's at tt, for the tests that need no tables
FIGURES = {
    "M1": {"gm": 3.3e-4, "gds": 5e-6, "cgg": 2.1e-13, "cgs": 9.4e-14, "cgd": 4.6e-14, "cjd": 2.8e-14, "cjs": 3.2e-14},
    "M8": {"gm": 1.8e-4, "gds": 1.6e-6, "cgg": 6e-14, "cgs": 4.5e-14, "cgd": 6e-15, "cjd": 2.6e-15, "cjs": 5.8e-15},
    "M2": {"gm": 3.3e-5, "gds": 3.5e-8, "cgg": 1.4e-13, "cgs": 1.2e-13, "cgd": 1.5e-15, "cjd": 1.1e-15, "cjs": 2.3e-15},
    "M3": {"gm": 8.2e-6, "gds": 1.4e-8, "cgg": 3.5e-14, "cgs": 2.9e-14, "cgd": 4e-16, "cjd": 5.5e-16, "cjs": 7.4e-16},
    "M4": {"gm": 2.5e-5, "gds": 4.9e-8, "cgg": 1.3e-14, "cgs": 1e-14, "cgd": 7e-16, "cjd": 4.7e-16, "cjs": 1.1e-15},
    "M5": {"gm": 1.5e-5, "gds": 7.5e-8, "cgg": 3.2e-14, "cgs": 2.7e-14, "cgd": 8e-16, "cjd": 5.8e-16, "cjs": 6.9e-16},
    "M7": {"gm": 1.7e-4, "gds": 1.8e-6, "cgg": 6e-14, "cgs": 4.4e-14, "cgd": 6.5e-15, "cjd": 3.1e-15, "cjs": 6.7e-15},
    "M6": {"gm": 5.2e-5, "gds": 2.9e-8, "cgg": 5.5e-14, "cgs": 4.4e-14, "cgd": 1.4e-15, "cjd": 9.3e-16, "cjs": 2.3e-15},
}
LINEAR = {"cdet": 0.2e-12, "wiring_out": 50e-15, "wiring_in": 30e-15} | PASSIVES


def network(devices=None, **passives):
    devices = {name: dict(figures) for name, figures in FIGURES.items()} if devices is None else devices
    return loop.Network(devices, **(LINEAR | passives))


def fake_loop(pm_deg):
    return loop.Loop(pm_deg, 1e6, dict.fromkeys(loop.POLES, 1e6))


# The amplifier in ngspice

def sections(corner_name):
    """Process, supply, temperature and the resistor and MIM sections of a corner."""
    corner = kit.corner(corner_name)
    rows = tomllib.loads(kit.LIMITS.read_text())["corner"]
    row = next(row for row in rows if row["name"] == corner_name)
    return {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp, "res": row.get("res", "typ"),
            "cap": row.get("cap", "typ")}


@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    """Bias and loop gain of amp.sp at every corner and Cdet, run once."""
    folder = tmp_path_factory.mktemp("loop")

    def task(corner, cdet):
        values = sections(corner) | {name: f"{value:g}" for name, value in PASSIVES.items()} | {"cdet": cdet}
        deck = (CASES / "amp.sp").read_text().format(**values)
        return ngspice.run(deck, folder / f"{corner}_{cdet}").figures()

    results = ngspice.run_all([lambda point=point: task(*point) for point in POINTS])
    return dict(zip(POINTS, results))


@functools.lru_cache(maxsize=None)
def table(kind, corner, finger_width):
    return tables.load(f"sg13_hv_{kind}", corner, finger_width, TABLES)


def looked_up(corner, figures):
    """Each device from the tables at the bias that ngspice found."""
    devices = {}
    for name, (kind, finger_width, fingers, length) in SIZES.items():
        key = name.lower()
        current, vds, vsb = (figures[f"{part}_{key}"] for part in ("id", "vds", "vsb"))

        # The model reads VSB inside the source resistance, a few uV below zero where the source is at the bulk
        assert vsb > -1e-3
        devices[name] = tables.device(table(kind, corner, finger_width), fingers, length, vds, max(vsb, 0.0),
                                      id_per_um=current / (fingers * finger_width))
    return devices


@pytest.mark.parametrize("corner, cdet", POINTS)
def test_margin_equals_probe(probed, corner, cdet):
    figures = probed[corner, cdet]
    found = loop.analyse(loop.Network(looked_up(corner, figures), cdet=CDETS[cdet], **PASSIVES))
    assert found.pm_deg == pytest.approx(figures["pm_deg"], abs=PM_TOLERANCE_DEG)
    assert found.fc_hz == pytest.approx(figures["fc_hz"], rel=FC_TOLERANCE)


# The same linear network in both

def linear_deck(built):
    values = dict(LINEAR)
    for name, figures in built.devices.items():
        values |= {f"{name}_{figure}": value for figure, value in figures.items()}
        values[f"{name}_rds"] = 1 / figures["gds"]
        values[f"{name}_cgb"] = figures["cgg"] - figures["cgs"] - figures["cgd"]
    return (CASES / "linear.sp").read_text().format(**{name: f"{value:.9g}" for name, value in values.items()})


def test_linear_network_equals_probe(tmp_path):
    built = network()
    figures = ngspice.run(linear_deck(built), tmp_path / "linear").figures()
    found = loop.analyse(built)
    assert found.pm_deg == pytest.approx(figures["pm_deg"], rel=0.01)
    assert found.fc_hz == pytest.approx(figures["fc_hz"], rel=0.01)

    gain = loop.probe(built)
    for label, frequency in (("10k", 1e4), ("1meg", 1e6), ("30meg", 3e7)):
        value = gain([frequency])[0]
        assert abs(value) == pytest.approx(10 ** (figures[f"gain_{label}_db"] / 20), rel=0.01)
        assert math.degrees(np.angle(value)) == pytest.approx(figures[f"phase_{label}_deg"], abs=0.5)


def test_poles_sit_where_hand_analysis_puts_them():
    built = network()
    devices = built.devices

    def cgb(name):
        return devices[name]["cgg"] - devices[name]["cgs"] - devices[name]["cgd"]

    # Miller loop of M7 with Cm, and M2's diode at a1
    m3, m4, m5, m6, m7 = (devices[name] for name in ("M3", "M4", "M5", "M6", "M7"))
    g_v2 = m5["gds"] + m4["gds"] * m3["gds"] / m4["gm"]
    g_out = m7["gds"] + m6["gds"]
    c_v2 = m7["cgs"] + cgb("M7") + m4["cgd"] + m4["cjd"] + m5["cgd"] + m5["cjd"]
    c_in = built.cdet + built.wiring_in + devices["M1"]["cgg"]
    c_out = (built.c1 + built.wiring_out + m7["cjd"] + m6["cjd"] + m6["cgd"]
             + built.cf * c_in / (built.cf + c_in))
    c_m = built.cm + m7["cgd"]
    m2 = devices["M2"]
    c_a1 = (m2["cgs"] + cgb("M2") + m2["cjd"] + devices["M3"]["cgg"] + devices["M8"]["cgd"]
            + devices["M8"]["cjd"])
    hand = {
        "pole_v2_hz": g_v2 * g_out / (m7["gm"] * c_m),
        "pole_a1_hz": (m2["gm"] + m2["gds"]) / c_a1,
        "pole_out_hz": m7["gm"] * c_m / (c_v2 * c_out + c_m * (c_v2 + c_out)),
    }
    found = loop.analyse(built).poles
    assert set(found) == set(loop.POLES)
    for name, omega in hand.items():
        assert found[name] == pytest.approx(omega / (2 * math.pi), rel=0.15), name


def test_margin_barely_moves_without_rf():
    # Rf acts far below the crossing
    assert loop.analyse(network(rf=math.inf)).pm_deg == pytest.approx(loop.analyse(network()).pm_deg, abs=1.0)


def test_unstable_amplifier_is_refused(monkeypatch):
    stamps = loop.stamps

    def negative_load(*args, **kwargs):
        built = stamps(*args, **kwargs)
        built.conductance("a1", "0", -1e-3)
        return built

    monkeypatch.setattr(loop, "stamps", negative_load)
    with pytest.raises(MarginError, match="pole in the right half-plane"):
        loop.analyse(network())


# Crossings

def test_no_crossing_is_refused():
    devices = {name: dict(figures) for name, figures in FIGURES.items()}
    devices["M1"]["gm"] = 1e-12
    with pytest.raises(MarginError, match="crosses unity 0 times"):
        loop.analyse(network(devices))


def test_three_crossings_are_refused(monkeypatch):
    # A gain that falls through one near 1 MHz, peaks at 5 at 10 MHz and falls again
    def gain(frequencies):
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        resonance = 2 * np.pi * 1e7
        return 1e4 / (1 + s / (2 * np.pi * 100)) / (1 + s / (50 * resonance) + (s / resonance) ** 2)

    monkeypatch.setattr(loop, "probe", lambda built: gain)
    with pytest.raises(MarginError, match="crosses unity 3 times"):
        loop.analyse(network())


# Acceptance and the worst case

@pytest.mark.parametrize("pm_deg, taken", [(61.9, False), (62.1, True)])
def test_holds_at_62_deg(pm_deg, taken):
    assert loop.holds(pm_deg) is taken


def test_holds_refuses_a_margin_that_is_not_a_number():
    with pytest.raises(LoopError, match="not a number"):
        loop.holds(math.nan)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_margin_in_either_order(order):
    results = {("tt", "2p"): fake_loop(81.0), ("ss_hot", "0.2p"): fake_loop(63.5), ("ff_cold", "0.2p"): fake_loop(68.0)}
    shuffled = dict(list(results.items())[::order])
    assert loop.worst(shuffled) == ("ss_hot", "0.2p")


def test_worst_of_nothing_is_refused():
    with pytest.raises(LoopError, match="no loop results"):
        loop.worst({})


# Inputs refused

@pytest.mark.parametrize("value", [0.0, -0.2e-12, math.nan, math.inf])
def test_bad_cdet_is_refused(value):
    with pytest.raises(LoopError, match="Cdet must be a positive number of farads"):
        network(cdet=value)


@pytest.mark.parametrize("name", ["cm", "cf", "c1"])
def test_zero_capacitance_is_refused(name):
    with pytest.raises(LoopError, match="must be a positive number of farads"):
        network(**{name: 0.0})


def test_negative_wiring_is_refused():
    with pytest.raises(LoopError, match="wiring at out must be zero or a positive"):
        network(wiring_out=-1e-15)


def test_missing_device_is_named():
    devices = {name: dict(figures) for name, figures in FIGURES.items() if name != "M7"}
    with pytest.raises(LoopError, match="no figures for M7") as refused:
        network(devices)

    # The sizer passes over a MarginError, so a bad input must not be one
    assert not isinstance(refused.value, MarginError)


def test_missing_figure_is_named():
    devices = {name: dict(figures) for name, figures in FIGURES.items()}
    del devices["M3"]["cgd"]
    with pytest.raises(LoopError, match="M3 has no cgd"):
        network(devices)


def test_missing_junction_points_to_the_tables():
    devices = {name: dict(figures) for name, figures in FIGURES.items()}
    del devices["M4"]["cjs"]
    with pytest.raises(LoopError, match="M4 has no cjs: the gm/ID tables give no junction capacitances"):
        network(devices)


@pytest.mark.parametrize("value", ["1.7e-4x", None, math.nan])
def test_garbled_figure_is_refused(value):
    devices = {name: dict(figures) for name, figures in FIGURES.items()}
    devices["M7"]["gm"] = value
    with pytest.raises(LoopError, match="gm of M7 is .*, not a number"):
        network(devices)


# Printout and the command

def test_lines_are_figures():
    found = loop.analyse(network())
    printed = ngspice.Run(Path("."), loop.lines(found)).figures()
    assert list(printed) == ["pm_deg", "fc_hz", *loop.POLES]
    assert printed["pm_deg"] == pytest.approx(found.pm_deg, rel=1e-4)


@pytest.fixture
def committed_network(monkeypatch):
    """A stand-in for the sizer's network of the committed sizes, built from FIGURES and the passives."""
    from gotsa import sizer

    asked = []

    def corner_network(corner_name, cdet, folder, kit_name):
        asked.append((corner_name, folder, kit_name))
        return network(cdet=cdet, wiring_out=0.0, wiring_in=0.0)

    monkeypatch.setattr(sizer, "corner_network", corner_network)
    return SimpleNamespace(asked=asked)


def test_main_prints_the_loop(committed_network, capsys):
    args = SimpleNamespace(cdet="0.2p", corner="tt", folder="tables", kit=kit.KIT)
    status = loop.main(args)
    printed = ngspice.Run(Path("."), capsys.readouterr().out).figures()
    expected = loop.analyse(network(wiring_out=0.0, wiring_in=0.0))
    assert committed_network.asked == [("tt", "tables", kit.KIT)]
    assert status == (0 if loop.holds(expected.pm_deg) else 1)
    assert printed["pm_deg"] == pytest.approx(expected.pm_deg, rel=1e-4)


def test_main_refuses_a_cdet_that_is_not_a_number(committed_network):
    args = SimpleNamespace(cdet="0.2x", corner="tt", folder="tables", kit=kit.KIT)
    with pytest.raises(LoopError, match="0.2x is not a number of F"):
        loop.main(args)
