import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gotsa import bench, bias, kit, ngspice, sizer, sizes
from gotsa.table_format import FOLDER

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")

# Mf runs in triode by design, and MS2 holds the start-up node low once the bias runs
TRIODE = {"xdut.xfeedback.xmf": "Mf is the feedback resistor", "xdut.xbias.xms2": "start-up, off once the bias runs",
          "xdut.xbias.xmpo": "power-on sink, holding por at vss", "xdut.xbias.xmpo2": "power-on sink"}

# The lower units of each stacked master run in triode under the top one, as a longer device would
TRIODE |= {f"xdut.xbias.x{name.lower()}{unit}": "lower unit of a stacked master"
           for name, units in bias.STACKS.items() for unit in range(2, units + 1) if not name.startswith("ML")}

# Every unit of a line filter sits at VDS = 0
TRIODE |= {f"xdut.xbias.x{name.lower()}": "line filter"
           for name in sizes.load()["csa_bias"] if re.fullmatch(r"ML[A-Z]\d*", name)}


@pytest.fixture(scope="module")
def design():
    """The committed sizes and what the sizer predicts for them."""
    cells = sizes.load()
    spec = sizer.Specification()
    rf = {name: sizer.rf(cells["csa_feedback"], name, str(FOLDER), kit.KIT) for name in CORNERS}
    return sizer.predict(sizer.Design(cells, {"rf": rf, "startup": {}}), spec, str(FOLDER), kit.KIT)


def test_every_device_has_100_mv_above_vdsat_at_ss_hot(tmp_path):
    found = bench.headroom("ss_hot", tmp_path)
    assert len(found) == len(bench.transistors()) > 40
    short = {path: round(value, 3) for path, value in found.items() if value < 0.1 and path not in TRIODE}
    assert short == {}


@pytest.mark.parametrize("corner", CORNERS)
def test_vref_follows_in_within_2_mv(corner, tmp_path, design):
    probes = {"offset": "v(in) - v(xdut.vref)", "rf": "1 / @n.xdut.xfeedback.xmf.nsg13_hv_nmos[gds]",
              "follower": "(v(xdut.gate) - v(in)) - (v(xdut.rgate) - v(xdut.vref))"}
    found = bench.operating_point(corner, tmp_path, probes)
    assert abs(found["offset"]) < 2e-3
    assert abs(found["follower"]) < 1e-3

    # Rf of the sizer, UT over Isat from the tables, against the .op
    assert found["rf"] == pytest.approx(design["corners"][corner]["rf_ohm"], rel=0.15)


def startup_body():
    """benches/startup.sp without its title and its own parameter defaults."""
    lines = (ROOT / "benches" / "startup.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.startswith(".param")) + "\n"


STARTUP_REMOVED = ROOT / "tests" / "cases" / "startup_removed.patch"


def without_startup(tmp_path):
    """csa_bias with its start-up device taken out by a deliberate-bug patch, applied to a copy."""
    assert STARTUP_REMOVED.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "csa_bias.spice", copy / "cells")
    subprocess.run(["patch", "-p1", "-s", "-i", str(STARTUP_REMOVED)], cwd=copy, check=True)
    text = (copy / "cells" / "csa_bias.spice").read_text()
    assert "XMS1 " not in text
    return text


def test_startup_bench_settles_on_the_channel(tmp_path):
    found = bench.run("startup", startup_body(), "tt", tmp_path)
    assert 0 < found["settle_ms"] < 2.0
    assert found["final_ua"] == pytest.approx(found["supply_ua"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="known miss, pending row gotsa:known:startup_without_ms1: on the 10 us "
                   "ramp the core starts without MS1 and the channel settles within the bench's 3 ms")
def test_startup_bench_fails_without_the_startup_device(tmp_path):
    """The bench reports no settling time, or ngspice finds no operating point, which voids the run."""
    try:
        found = bench.run("startup without its start-up device", startup_body(), "tt", tmp_path,
                          replace={"csa_bias": without_startup(tmp_path)})
    except ngspice.SimulationError:
        return
    assert "settle_ms" not in found


def test_edge_against_a_transient_at_tt(tmp_path, design):
    found = bench.edge("tt", tmp_path)
    assert design["corners"]["tt"]["edge_s"] * 1e9 == pytest.approx(found["rise_ns"], rel=0.3)


def test_charge_mf_returns_against_a_transient_at_ff_cold(tmp_path, design):
    found = bench.edge("ff_cold", tmp_path)
    predicted = design["corners"]["ff_cold"]["returned_fraction"] * 200
    assert predicted == pytest.approx(found["returned_fc"], rel=0.3)


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """The edge at ff_cold with Mf's gate on Mr's, as it would be without the follower."""
    text = bench.feedback_probed().replace("XMF fb gate ", "XMF fb rgate ")
    return bench.edge("ff_cold", tmp_path_factory.mktemp("held"), replace={"csa_feedback": text})


def test_a_held_gate_returns_more_than_the_limit(held, design):
    assert held["returned_fc"] > 0.008 * 200
    assert design["corners"]["ff_cold"]["returned_fixed_gate_fraction"] > 0.008


def test_charge_mf_returns_with_its_gate_held_against_a_transient(held, design):
    predicted = design["corners"]["ff_cold"]["returned_fixed_gate_fraction"] * 200
    assert predicted == pytest.approx(held["returned_fc"], rel=0.3)


def loop_body():
    lines = (ROOT / "benches" / "loop.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.startswith(".param")) + "\n"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cdet", ["0.2p", "2p"])
def test_loop_model_against_the_probe(corner, cdet, tmp_path, design):
    found = bench.run("loop", loop_body(), corner, tmp_path, cdet=cdet)
    predicted = design["corners"][corner]["pm_deg"][cdet]
    assert predicted == pytest.approx(found["pm_deg"], rel=0.3)
    assert found["pm_deg"] >= 55
