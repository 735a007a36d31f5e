import os
import re
import shutil
import subprocess

import pytest

from gotsa import kit


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in tmp_path with the kit's .spiceinit and return its 'name = value' lines."""

    def run(deck, *files):
        shutil.copy(kit.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
        for path in (deck, *files):
            shutil.copy(path, tmp_path)
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=tmp_path,
            capture_output=True,
            text=True,
            env={**os.environ, "PDK": "ihp-sg13g2"},
            timeout=120,
        )
        figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
        if done.returncode or not figures:
            raise AssertionError(f"ngspice failed on {deck.name}:\n{done.stdout}\n{done.stderr}")
        return {name: float(value) for name, value in figures.items()}

    return run
