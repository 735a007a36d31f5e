from pathlib import Path

import pytest

from gotsa import kit, ngspice, tables
from gotsa.table_format import DEVICES

CASES = Path(__file__).resolve().parent / "cases"

# Grid L and VSB; VGS midway between 0.6 and 0.625 V, VDS between 1.2 and 1.45 V
BIAS = {"l": 1.0, "vds": 1.3, "vsb": 0.0, "vgs": 0.6125}
CORNERS = ("tt", "ss_hot")

# Fingers and finger width in um
WIDE = [(6, 10.0), (30, 10.0)]
NARROW = (5, 2.0)


def shape_id(shape):
    return f"{shape[0]}x{shape[1]:g}um"


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """The .op figures of each device at BIAS, simulated once."""
    found = {}

    def simulate(device, corner_name, fingers, finger_width):
        key = (device, corner_name, fingers, finger_width)
        if key not in found:
            corner = kit.corner(corner_name)
            sign = -1 if device.endswith("pmos") else 1
            deck = (CASES / "fingers_op.sp").read_text().format(
                process=corner.process,
                temp=corner.temp,
                device=device,
                sign=sign,
                width=fingers * finger_width,
                length=BIAS["l"],
                fingers=fingers,
                vg=sign * BIAS["vgs"],
                vd=sign * BIAS["vds"],
                vb=-sign * BIAS["vsb"],
            )
            folder = tmp_path_factory.mktemp(f"{device}-{corner_name}-{shape_id((fingers, finger_width))}")
            found[key] = ngspice.run(deck, folder).figures()
        return found[key]

    return simulate


def per_um(device, corner_name, finger_width):
    return tables.lookup(tables.load(device, corner_name, finger_width), **BIAS)


def whole(device, corner_name, fingers, finger_width):
    table = tables.load(device, corner_name, finger_width)
    return tables.device(table, fingers, BIAS["l"], BIAS["vds"], BIAS["vsb"], vgs=BIAS["vgs"])


# Gate capacitance of 10 um fingers

@pytest.mark.parametrize("shape", WIDE, ids=shape_id)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_gate_capacitances_equal_the_operating_point(operating_point, corner_name, shape):
    measured = operating_point("sg13_hv_nmos", corner_name, *shape)
    found = whole("sg13_hv_nmos", corner_name, *shape)
    parts = ("cgg", "cgs", "cgd")
    assert {part: found[part] for part in parts} == pytest.approx({part: measured[part] for part in parts},
                                                                   rel=0.01, abs=0)


@pytest.mark.parametrize("shape", WIDE, ids=shape_id)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_cgg_scaled_from_one_finger_misses(operating_point, corner_name, shape):
    fingers, finger_width = shape
    point = per_um("sg13_hv_nmos", corner_name, finger_width)
    one_finger = point["cgg_per_um"] * finger_width + point["cgg_device"]
    measured = operating_point("sg13_hv_nmos", corner_name, *shape)
    assert one_finger * fingers != pytest.approx(measured["cgg"], rel=0.01, abs=0)


# Drain current of 2 um fingers

@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_current_of_narrow_fingers_equals_the_operating_point(operating_point, device, corner_name):
    measured = operating_point(device, corner_name, *NARROW)
    assert whole(device, corner_name, *NARROW)["id"] == pytest.approx(measured["drain"], rel=0.02, abs=0)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_current_from_the_wide_finger_table_misses_narrow_fingers(operating_point, device, corner_name):
    fingers, finger_width = NARROW
    wide = per_um(device, corner_name, 10.0)["id_per_um"] * fingers * finger_width
    measured = operating_point(device, corner_name, *NARROW)
    assert wide != pytest.approx(measured["drain"], rel=0.02, abs=0)
