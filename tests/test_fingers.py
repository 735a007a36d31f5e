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


# Junction capacitances, with odd and even counts

JUNCTION_DECK = """* A device of several fingers at one bias: junction capacitances
.lib cornerMOShv.lib mos_{process}
.temp {temp}

Vg g 0 {vg}
Vd d 0 {vd}
Vb b 0 {vb}
XM1 d g 0 b {device} w={width}u l={length}u ng={fingers}

.control
option numdgt=10
save @n.xm1.n{device}[cjd] @n.xm1.n{device}[cjs]
op
let cjd = @n.xm1.n{device}[cjd]
let cjs = @n.xm1.n{device}[cjs]
print cjd cjs
.endc
.end
"""

# L, VDS and VSB off the grid. The drain junction sits at 1.9 V and the source junction at 0.6 V, so a
# swapped drain and source would miss by far more than the bound.
JUNCTION_BIAS = {"l": 1.2, "vds": 1.3, "vsb": 0.6, "vgs": 0.9}
JUNCTION_SHAPES = [(1, 10.0), (6, 10.0), (17, 10.0), (5, 2.0)]


@pytest.mark.parametrize("shape", JUNCTION_SHAPES, ids=shape_id)
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_junction_capacitances_equal_the_operating_point(tmp_path, device, corner_name, shape):
    fingers, finger_width = shape
    corner = kit.corner(corner_name)
    sign = -1 if device.endswith("pmos") else 1
    deck = JUNCTION_DECK.format(process=corner.process, temp=corner.temp, device=device, width=fingers * finger_width,
                                length=JUNCTION_BIAS["l"], fingers=fingers, vg=sign * JUNCTION_BIAS["vgs"],
                                vd=sign * JUNCTION_BIAS["vds"], vb=-sign * JUNCTION_BIAS["vsb"])
    measured = ngspice.run(deck, tmp_path / "op").figures()
    found = tables.device(tables.load(device, corner_name, finger_width), fingers, **JUNCTION_BIAS)
    assert measured["cjd"] != pytest.approx(measured["cjs"], rel=0.1, abs=0)
    assert {part: found[part] for part in ("cjd", "cjs")} == pytest.approx(
        {part: measured[part] for part in ("cjd", "cjs")}, rel=0.02, abs=0)
