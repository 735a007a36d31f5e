import math
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "review"


def test_s1_first_shaper_section_swings_by_its_gain(ngspice):
    figures = ngspice(CASES / "s1_shaper_swing.sp")

    # A 1 V step through C1 lands on C2 at once, so the OTA output steps by C1/C2
    assert figures["ota_step"] == pytest.approx(4.0, rel=0.02, abs=0)

    # CR-RC with equal time constants peaks at gain/e
    assert figures["shout_step"] == pytest.approx(4.0 / math.e, rel=0.03, abs=0)

    # Falling from a 0.55 V baseline at 5 mV/fC, the OTA output reaches 0 V long before 200 fC
    clip_fc = 0.55 / (figures["ota_step"] / 1.0) / 5e-3
    assert clip_fc < 30
