import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gotsa import kit, netlist, sizer, sizes
from gotsa.layout.feedback import csa_feedback
from gotsa.layout.input import csa_input
from gotsa.netlist import NetlistError
from gotsa.sizes import FeedbackSizes, InputSizes, Mos, mim_capacitance

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases" / "gmid"

# Mf and Mr as sized, with the default Cf, for the hand calculations
FEEDBACK = FeedbackSizes(mf_width=2.0, mf_length=10.0, mr_width=90.0, mr_fingers=9, mr_length=10.0)


def committed(name):
    return (ROOT / "cells" / f"{name}.spice").read_text()


def ports_of(text):
    return re.search(r"^\.subckt \S+ (.*)$", text, re.M).group(1).split()


def labels_of(drawing, metals=("Metal1", "Metal2")):
    found = {}
    for metal in metals:
        for text in db.Texts(drawing.top.shapes(kit.layer(drawing.layout, metal + ".text"))).each():
            found[text.string] = (metal, text.bbox().center())
    return found


def region(drawing, name):
    return db.Region(drawing.top.begin_shapes_rec(kit.layer(drawing.layout, name))).merged()


@pytest.mark.parametrize("name", list(netlist.CELLS))
def test_committed_netlist_is_current(name):
    text = netlist.CELLS[name](sizes.load())
    assert committed(name) == text
    assert text.startswith(netlist.HEADER)


@pytest.mark.parametrize("name, build", [("csa_input", csa_input), ("csa_feedback", csa_feedback)])
def test_every_port_is_labelled_in_the_top_cell(name, build):
    assert set(labels_of(build())) == set(ports_of(committed(name)))


def test_input_follows_its_sizes():
    drawing = csa_input(InputSizes(width=60.0, length=2.0, fingers=6))
    gates = region(drawing, "GatPoly") & region(drawing, "Activ")
    assert gates.count() == 6
    assert gates.area() * 1e-6 == pytest.approx(60.0 * 2.0, rel=1e-3, abs=0)

    m1 = Mos("sg13_hv_nmos", 60.0, 2.0, 6)
    assert "w=60u l=2u ng=6" in netlist.csa_input({"csa_input": {"M1": m1}})


def test_feedback_draws_units_and_dummies():
    feedback = sizes.feedback_sizes()
    drawing = csa_feedback(feedback)
    units = region(drawing, "MIM")
    assert units.count() == (feedback.cf_columns + 2) * (feedback.cf_rows + 2)
    side = units[0].bbox().width() * 1e-3
    assert side == pytest.approx(feedback.cf_side)

    # The netlist's units, written by the sizer, are the ones drawn
    cf = sizes.load()["csa_feedback"]["CF"]
    assert (cf.width, cf.length) == (feedback.cf_side, feedback.cf_side)
    assert committed("csa_feedback").count("cap_cmim") == feedback.cf_units


def test_feedback_gates_are_apart():
    drawing = csa_feedback()
    assert region(drawing, "GatPoly").count() == 2

    # Each gate label sits on a Metal1 bar of its own
    metal = region(drawing, "Metal1")
    labels = labels_of(drawing, ("Metal1",))
    bars = [metal.interacting(db.Region(db.Box(labels[name][1], labels[name][1]).enlarged(1))) for name in ("gate", "rgate")]
    assert [bar.count() for bar in bars] == [1, 1]
    assert (bars[0] & bars[1]).is_empty()


def test_unit_count_must_fill_the_rows():
    with pytest.raises(ValueError, match="rows"):
        FeedbackSizes(2.0, 10.0, 90.0, 9, 10.0, cf_units=7, cf_rows=2).cf_columns


def test_cf_unit_hand_calculation():
    # 1.5 fF/um2 over the plate plus 40 aF/um of edge
    assert mim_capacitance(4.03) == pytest.approx(1.5e-15 * 4.03**2 + 40e-18 * 4 * 4.03, rel=1e-9, abs=0)
    assert mim_capacitance(3.0, 5.0) == pytest.approx(1.5e-15 * 15 + 40e-18 * 16, rel=1e-9, abs=0)

    # Each unit gives (200 - 6.6 - 8 * 0.284)/8 = 23.89 fF, so 1.5 s^2 + 0.16 s = 23.89 and s = 3.938 um
    assert FEEDBACK.cf_parasitic == pytest.approx(8 * 0.284e-15 + 6.6e-15, rel=1e-9, abs=0)
    assert FEEDBACK.cf_side == 3.94
    assert 8 * mim_capacitance(3.94) + FEEDBACK.cf_parasitic == pytest.approx(200e-15, rel=0.005, abs=0)


def test_cf_unit_against_the_kit_model(ngspice):
    figures = ngspice(ROOT / "tests" / "cases" / "cf_unit.sp")
    assert FEEDBACK.cf_side == 3.94
    assert figures["farad"] == pytest.approx(mim_capacitance(3.94), rel=0.01, abs=0)


def test_rules_command_takes_its_options(tmp_path):
    missing = tmp_path / "missing.gds"
    done = subprocess.run(
        [sys.executable, "-m", "gotsa", "rules", "--gds", str(missing), "--cell", "csa_input", "--ring"],
        capture_output=True,
        text=True,
    )
    assert done.returncode == 2
    assert str(missing) in done.stderr


@pytest.mark.parametrize("name, build, ring", [("csa_input", csa_input, True), ("csa_feedback", csa_feedback, False)])
def test_drawn_cells_pass_own_rules(tmp_path, name, build, ring):
    from gotsa.rules import check

    path = build().write(tmp_path / f"{name}.gds")
    assert check(path, name, ring) == []


def test_rf_against_the_tables(ngspice, tmp_path):
    # Mr's current from the sizes file, with in and vref where the sizer puts them
    feedback = sizes.load()["csa_feedback"]
    feed = tmp_path / "feed.spice"
    feed.write_text(f".param feed={feedback['MR'].current:.6e} level={sizer.LEVEL}\n")
    figures = ngspice(ROOT / "tests" / "cases" / "feedback_rf.sp", ROOT / "cells" / "csa_feedback.spice", feed)

    expected = sizer.rf(feedback, "tt", str(TABLES), kit.KIT)
    assert figures["rf_ohm"] == pytest.approx(expected, rel=0.15, abs=0)


def test_netlist_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(NetlistError, match="csa_nothing"):
        netlist.write(["csa_nothing"], folder=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_mf_and_mr_share_one_length_as_sized():
    """Mr sets Mf's gate only if the two are alike. The layout draws each at its own length, so the rule is held
    here, on the committed sizes."""
    feedback = sizes.read_cell(None, "csa_feedback")
    assert feedback["MF"].length == feedback["MR"].length


def drawn_transistors(drawing):
    """(W, L, fingers) of every nmosHV PCell placed in a drawing, as its parameters give them."""
    found = []
    for instance in drawing.top.each_inst():
        if instance.cell.is_pcell_variant() and instance.cell.basic_name() == "nmosHV":
            parameters = instance.cell.pcell_parameters_by_name()
            found.append((parameters["w"], parameters["l"], parameters["ng"]))
    return sorted(found)


@pytest.mark.parametrize("mf_length, mr_length", [(0.5, 10.0), (10.0, 0.5)])
def test_the_layout_draws_mf_and_mr_each_at_its_own_length(mf_length, mr_length):
    drawing = csa_feedback(FeedbackSizes(2.0, mf_length, 90.0, 9, mr_length))
    assert drawn_transistors(drawing) == sorted([("2u", f"{mf_length:g}u", "1"), ("90u", f"{mr_length:g}u", "9")])
