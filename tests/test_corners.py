import ast
import subprocess
import sys
from pathlib import Path

import pytest

from gotsa import corners

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("module", ["gotsa.corners", "gotsa.shaper", "gotsa.bench", "gotsa.netlist"])
def test_each_module_imports_in_a_fresh_interpreter(module):
    done = subprocess.run([sys.executable, "-c", f"import {module}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_corners_imports_nothing_of_gotsa_but_kit():
    tree = ast.parse((ROOT / "gotsa" / "corners.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == "gotsa"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                found.add("." * node.level + (node.module or ""))
            elif node.module == "gotsa":
                found |= {f"gotsa.{alias.name}" for alias in node.names}
            elif node.module and node.module.split(".")[0] == "gotsa":
                found.add(node.module)
    assert found == {"gotsa.kit"}


def test_the_power_crossings():
    names = [corner.name for corner in corners.POWER]
    assert len(corners.POWER) == len(set(names)) == 30
    assert {corner.process for corner in corners.POWER} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.temp for corner in corners.POWER} == {-40.0, 27.0, 85.0}
    assert all(corner.vdd == 3.3 and corner.res == corner.cap for corner in corners.POWER)
    assert names[6:9] == ["ss_bcs_m40", "ss_bcs_27", "ss_bcs_85"]


def test_the_crossings_follow_the_locked_corners():
    assert [corner.name for corner in corners.cases(corners.BIAS)] == [
        "tt", "ss_hot", "ff_cold", "ss_cold_wcs", "ff_hot_bcs", "ss_hot_bcs", "ff_cold_wcs"]
    assert [corner.name for corner in corners.cases()][-1] == "ss_low_bcs"
    assert corners.crossing("ss_low_bcs") is corners.SWING
