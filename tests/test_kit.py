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


# Layer and datatype as the kit's stream map (sg13g2.map) gives them
MAP = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
}


@pytest.mark.parametrize("name", sorted(MAP))
def test_layer_numbers_agree_with_the_stream_map(name):
    assert kit.layer_number(name) == MAP[name]


@pytest.mark.parametrize("name", ["Metal9", "Metal1.nothing", ""])
def test_unknown_layer_is_named(name):
    with pytest.raises(kit.KitError, match=f"no layer {name}"):
        kit.layer_number(name)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit folder of our own in place of the real one."""
    monkeypatch.setattr(kit, "kit_root", lambda kit_name=kit.KIT: tmp_path)
    kit.layer_map.cache_clear()
    yield tmp_path / kit.LAYER_FILE
    kit.layer_map.cache_clear()


def test_kit_without_the_layer_file_fails(fake_kit):
    with pytest.raises(kit.KitError, match="no layer properties"):
        kit.layer_number("Metal1")


@pytest.mark.parametrize(
    "entry",
    [
        "<properties><name>Metal1.drawing</name><source>8-0</source></properties>",
        "<properties><name>Metal1.drawing</name></properties>",
        "<properties><source>8/0</source></properties>",
        "<properties><name>Metal1.drawing</name><source>8/0</source></properties",
        "",
    ],
)
def test_garbled_layer_file_fails(fake_kit, entry):
    fake_kit.parent.mkdir(parents=True)
    fake_kit.write_text(f"<?xml version='1.0'?>\n<layer-properties>{entry}</layer-properties>\n")
    with pytest.raises(kit.KitError, match="sg13g2.lyp"):
        kit.layer_number("Metal1")


def test_every_drawn_layer_is_in_the_kit_file():
    from gotsa.layout.feedback import csa_feedback
    from gotsa.layout.input import csa_input

    known = set(kit.layer_map().values())
    for drawing in (csa_input(), csa_feedback()):
        layout = drawing.layout
        drawn = {
            (layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes()
            if not drawing.top.begin_shapes_rec(index).at_end()
        }
        assert (8, 0) in drawn
        assert drawn <= known, f"{drawing.top.name} draws layers the kit doesn't name: {drawn - known}"


# Limits of the specification's rows

LIMIT_ROW = '[[spec]]\nname = "power"\nmax = {max}\nunit = "{unit}"\n'


def test_spec_max_reads_the_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMIT_ROW.format(max=150, unit="uW"))
    assert kit.spec_max("power", "uW", path) == 150.0
    assert kit.spec_max("enc", "e-") == 300.0


@pytest.mark.parametrize("text", [None, "[[spec]\n", LIMIT_ROW.format(max='"150"', unit="uW"),
                                  LIMIT_ROW.format(max=0, unit="uW"), LIMIT_ROW.format(max=150, unit="mW"),
                                  LIMIT_ROW.format(max=150, unit="uW") * 2, "spec = 3\n"])
def test_spec_max_fails_on_a_missing_or_garbled_row(text, tmp_path):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(kit.KitError):
        kit.spec_max("power", "uW", path)
