import os
import subprocess
import sys

import pytest

from gotsa import kit


def test_unset_pdk_root_names_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        kit.kit_root()


def test_unknown_kit_is_named():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.pcell_library("nokit")


def test_layout_command_with_unknown_kit_fails(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "gotsa", "layout", "--kit", "nokit", "--out", str(tmp_path)],
        capture_output=True,
        text=True,
    )
    assert done.returncode == 2
    assert "nokit" in done.stderr
    assert not list(tmp_path.iterdir())


def test_layout_command_without_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run(
        [sys.executable, "-m", "gotsa", "layout", "--out", str(tmp_path)],
        capture_output=True,
        text=True,
        env=environment,
    )
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr and "ihp-sg13g2" in done.stderr
