import shutil
import subprocess
from pathlib import Path

import pytest

from gotsa.extracted import ExtractedError, capacitance_between, check_cf
from gotsa.layout.feedback import csa_feedback
from gotsa.sizes import FeedbackSizes, feedback_sizes

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "extracted" / "feedback_small.spice"

# Two 4 um units at 1.5 fF/um2 and 40 aF/um of edge, and 1 fF plus 0.5 fF of wiring
SMALL_UNITS = 2 * (1.5e-15 * 16 + 40e-18 * 16)
SMALL_WIRING = 1.5e-15


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """csa_feedback as drawn, extracted by signoff in a project of its own."""
    project = tmp_path_factory.mktemp("feedback")
    (project / "signoff").mkdir()
    (project / "cells").mkdir()
    shutil.copy(ROOT / "signoff" / "csa.limits.toml", project / "signoff")
    (project / "signoff" / "feedback.toml").write_text(
        'include = "signoff/csa.limits.toml"\n\n[library]\ncells = ["csa_feedback"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "cells/{cell}.spice"\n'
    )
    shutil.copy(ROOT / "cells" / "csa_feedback.spice", project / "cells")
    csa_feedback().write(project / "build" / "gds" / "csa_feedback.gds")

    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not on PATH, so csa_feedback can't be extracted")
    done = subprocess.run(
        ["signoff", "extract", "signoff/feedback.toml", "csa_feedback"],
        cwd=project, capture_output=True, text=True, timeout=300,
    )
    netlist = project / "build" / "extracted" / "csa_feedback.spice"
    if done.returncode or not netlist.is_file():
        raise AssertionError(f"signoff extract failed: {done.stdout}{done.stderr}")
    return netlist.read_text()


def test_extracted_cf_is_what_the_sizes_ask_for(extracted):
    sizes = feedback_sizes()
    found = check_cf(extracted, sizes)
    assert found.device_count == sizes.cf_units
    assert found.wiring_count >= 1


def test_extracted_parasitics_against_the_sizes(extracted):
    # The part beside the units, which the sizes carry as fixed figures
    found = capacitance_between(extracted, "fb", "in")
    assert found.wiring == pytest.approx(feedback_sizes().cf_parasitic, rel=0.1, abs=0)


def test_extracted_without_its_wiring_capacitor_fails(extracted):
    lines = [line for line in extracted.splitlines() if not (line.startswith("C") and set(line.split()[1:3]) == {"fb", "in"})]
    assert len(lines) < len(extracted.splitlines())
    with pytest.raises(ExtractedError, match="fF of wiring"):
        check_cf("\n".join(lines), feedback_sizes())


def test_extracted_with_a_garbled_capacitor_fails(extracted):
    garbled = [
        line.rsplit(" ", 1)[0] + " 8.9e-15x" if line.startswith("C") and set(line.split()[1:3]) == {"fb", "in"} else line
        for line in extracted.splitlines()
    ]
    with pytest.raises(ExtractedError, match="8.9e-15x"):
        check_cf("\n".join(garbled), feedback_sizes())


def test_small_case_by_hand():
    found = capacitance_between(SMALL.read_text(), "in", "fb")
    assert found.device_count == 2 and found.wiring_count == 2
    assert found.devices == pytest.approx(SMALL_UNITS, rel=1e-9, abs=0)
    assert found.wiring == pytest.approx(SMALL_WIRING, rel=1e-9, abs=0)
    assert capacitance_between(SMALL.read_text(), "fb", "in") == found


@pytest.mark.parametrize("error, taken", [(0.021, False), (0.019, True), (-0.019, True), (-0.021, False)])
def test_cf_just_inside_and_past_two_percent(error, taken):
    sizes = FeedbackSizes(2.0, 10.0, 90.0, 9, 10.0, cf=(SMALL_UNITS + SMALL_WIRING) / (1 + error))
    if taken:
        check_cf(SMALL.read_text(), sizes)
    else:
        with pytest.raises(ExtractedError, match="from the"):
            check_cf(SMALL.read_text(), sizes)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Cw1 fb in 1e-15", "Cw1 fb in", "two nets and a value"),
        ("Cw1 fb in 1e-15", "Cw1 fb in 1,5f", "1,5f"),
        ("Cw1 fb in 1e-15", "Cw1 fb in -1e-15", "negative"),
        ("X0 fb in cap_cmim l=4u w=4u", "X0 fb in cap_rfcmim l=4u w=4u", "cap_rfcmim"),
        ("X0 fb in cap_cmim l=4u w=4u", "X0 fb in cap_cmim l=4u", "no w"),
        ("X0 fb in cap_cmim l=4u w=4u", "X0 fb in cap_cmim l=4u w=4q", "4q"),
        ("X0 fb in cap_cmim l=4u w=4u", "X0 fb cap_cmim l=4u w=4u", "two nets"),
        (".ends feedback_small", "", ".ends"),
        ("X3 fb gate", "Y3 fb gate", "unknown element"),
    ],
)
def test_garbled_cases_fail(old, new, message):
    text = SMALL.read_text()
    assert old in text
    with pytest.raises(ExtractedError, match=message):
        capacitance_between(text.replace(old, new), "fb", "in")


def test_empty_netlist_fails():
    with pytest.raises(ExtractedError, match=".subckt"):
        capacitance_between("", "fb", "in")
