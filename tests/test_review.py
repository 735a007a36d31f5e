import math
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "review"


def run(deck, folder):
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode or not figures:
        raise AssertionError(f"ngspice failed on {deck.name}:\n{done.stdout}\n{done.stderr}")
    return {name: float(value) for name, value in figures.items()}


def test_s1_first_shaper_section_swings_by_its_gain(tmp_path):
    figures = run(CASES / "s1_shaper_swing.sp", tmp_path)

    # A 1 V step through C1 lands on C2 at once, so the OTA output steps by C1/C2
    assert figures["ota_step"] == pytest.approx(4.0, rel=0.02)

    # CR-RC with equal time constants peaks at gain/e
    assert figures["shout_step"] == pytest.approx(4.0 / math.e, rel=0.03)

    # Falling from a 0.55 V baseline at 5 mV/fC, the OTA output reaches 0 V long before 200 fC
    clip_fc = 0.55 / (figures["ota_step"] / 1.0) / 5e-3
    assert clip_fc < 30
