"""Operating point of the amplifier from the gm/ID tables."""

import functools
from dataclasses import dataclass, field

from gotsa import kit, tables
from gotsa.bias import SHEET
from gotsa.table_format import FOLDER, TableError

PASSES = 8


class OperatingError(RuntimeError):
    """An operating point that the tables can't give."""


@dataclass(frozen=True)
class Currents:
    """Bias currents at tt: M5 (stage 2) and M6 (stage 3), and what the bias gives at each corner.

    Until csa_bias is sized both follow 1/R of the rppd. corners maps a corner to (stage 2, stage 3,
    vcasc) from the bias cell's own prediction.
    """

    stage2: float
    stage3: float
    corners: tuple = ()

    def at(self, corner):
        given = dict(self.corners)
        if corner.name in given:
            return given[corner.name][:2]
        scale = SHEET["typ"] / SHEET[corner.res]
        return self.stage2 * scale, self.stage3 * scale

    def vcasc(self, corner):
        return dict(self.corners).get(corner.name, (None, None, None))[2]


@dataclass
class Point:
    """Node voltages and each device's figures at one corner."""

    corner: kit.Corner
    nodes: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)

    def headroom(self, name):
        """VDS - Vdsat of one device."""
        device = self.devices[name]
        return device["vds"] - device["vdsat"]


@functools.lru_cache(maxsize=None)
def table(device, corner_name, finger_width, folder=str(FOLDER), kit_name=kit.KIT):
    return tables.load(device, corner_name, finger_width, folder, kit_name)


def look(mos, corner_name, vds, vsb, folder, kit_name, **given):
    """tables.device() of one instance at its bias, with its terminal voltages beside."""
    finger = mos.finger_width
    found = tables.device(table(mos.device, corner_name, round(finger, 6), folder, kit_name), mos.fingers,
                          mos.length, vds, vsb, **given)
    return found | {"vds": vds, "vsb": vsb}


def diode_vgs(mos, corner_name, current, vsb, folder, kit_name, vds=None):
    """VGS of a device carrying current, with VDS = VGS unless vds is given."""
    vgs = 1.0
    for _ in range(PASSES):
        found = look(mos, corner_name, vgs if vds is None else vds, vsb, folder, kit_name,
                     id_per_um=current / mos.width)
        if abs(found["vgs"] - vgs) < 1e-6:
            break
        vgs = found["vgs"]
    return found


def solve(cells, currents, corner_name, folder=str(FOLDER), kit_name=kit.KIT):
    """Every device of csa_input and csa_amp at one corner.

    The bias masters put M5 and M6 at their currents and M4's gate at vcasc, and M8's gate puts M1's drain
    at M1's own VGS.
    """
    corner = kit.corner(corner_name)
    vdd = corner.vdd
    m1 = cells["csa_input"]["M1"]
    amp = cells["csa_amp"]
    stage2, stage3 = currents.at(corner)
    point = Point(corner)
    try:
        m2, m3 = amp["M2"], amp["M3"]
        devices = point.devices
        vcasc = currents.vcasc(corner)
        first = stage2 * m2.width / m3.width
        level = 0.58
        c3 = None
        for _ in range(3):
            # Output stage; out rests at the level of in
            devices["M6"] = look(amp["M6"], corner_name, vdd - level, 0.0, folder, kit_name,
                                 id_per_um=stage3 / amp["M6"].width)
            devices["M7"] = look(amp["M7"], corner_name, level, 0.0, folder, kit_name,
                                 id_per_um=stage3 / amp["M7"].width)
            v2 = devices["M7"]["vgs"]
            devices["M5"] = look(amp["M5"], corner_name, v2, 0.0, folder, kit_name,
                                 id_per_um=stage2 / amp["M5"].width)

            # Mirror: M3 carries stage 2 at its own VSD, which sets M1's current
            devices["M2"] = diode_vgs(m2, corner_name, first, 0.0, folder, kit_name)
            vsg2 = devices["M2"]["vgs"]
            a1 = vdd - vsg2

            # M4 sits in a well of its own; its gate puts c3 one VSG4 above vcasc, or at a1 until the bias is sized
            c3 = a1 if vcasc is None or c3 is None else c3
            for _ in range(PASSES if vcasc is not None else 1):
                devices["M4"] = look(amp["M4"], corner_name, c3 - v2, 0.0, folder, kit_name,
                                     id_per_um=stage2 / amp["M4"].width)
                if vcasc is not None:
                    c3 = vcasc + devices["M4"]["vgs"]
            devices["M3"] = look(m3, corner_name, vdd - c3, 0.0, folder, kit_name, vgs=vsg2)
            first *= stage2 / devices["M3"]["id"]
            devices["M2"] = diode_vgs(m2, corner_name, first, 0.0, folder, kit_name)
            vsg2 = devices["M2"]["vgs"]
            a1 = vdd - vsg2
            devices["M3"] = look(m3, corner_name, vdd - c3, 0.0, folder, kit_name, vgs=vsg2)

            # Input and its cascode
            devices["M1"] = diode_vgs(m1, corner_name, first, 0.0, folder, kit_name)
            level = devices["M1"]["vgs"]
            devices["M8"] = look(amp["M8"], corner_name, a1 - level, level, folder, kit_name,
                                 id_per_um=first / amp["M8"].width)
    except TableError as error:
        raise OperatingError(f"no operating point at {corner_name}: {error}") from None

    point.nodes = {"in": level, "out": level, "d1": level, "a1": a1, "c3": c3, "v2": v2}
    point.bias = {"vbn": devices["M5"]["vgs"], "vbp": vdd - devices["M6"]["vgs"],
                  "vcasc": c3 - devices["M4"]["vgs"], "vbc": level + devices["M8"]["vgs"]}
    return point
