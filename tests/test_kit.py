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


def test_flicker_exponents_of_both_devices():
    assert kit.flicker_exponent("sg13_hv_nmos") == 1.0
    assert kit.flicker_exponent("sg13_hv_pmos") == 1.152


@pytest.mark.parametrize("device, kit_name", [("sg13_hv_xmos", kit.KIT), ("sg13_hv_nmos", "nokit")])
def test_flicker_exponent_of_an_unknown_device_or_kit_fails(device, kit_name):
    with pytest.raises(kit.KitError):
        kit.flicker_exponent(device, kit_name)


@pytest.mark.parametrize("card", ["", ".model sg13g2_hv_nmos_psp psp103va type = +1\n+ toxo = 7e-9\n"])
def test_flicker_exponent_fails_on_a_parameter_file_without_it(tmp_path, monkeypatch, card):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sg13g2_moshv_mod.lib").write_text(".subckt sg13_hv_nmos d g s b\n.ends\n")
    (models / "sg13g2_moshv_parm.lib").write_text(card)
    monkeypatch.setattr(kit, "ngspice_folder", lambda kit_name=kit.KIT: tmp_path)
    kit.flicker_exponent.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="efo|model card"):
            kit.flicker_exponent("sg13_hv_nmos")
    finally:
        kit.flicker_exponent.cache_clear()
