"""The bias cell csa_bias, sized from the gm/ID tables and checked with ngspice."""

import functools
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from scipy.optimize import brentq

from gotsa import corners, kit, ngspice, tables
from gotsa.sizes import MIM_AREA_F_PER_UM2, MIM_FRINGE_F_PER_UM, Capacitor, Mos, Resistor
from gotsa.table_format import FOLDER, VGS_ANALOG

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PORTS = ("vdd", "vss", "vbn", "vbp", "vcasc", "vbc", "vref", "rdrain", "in", "gate", "rgate", "vbs", "por")
LOCKED = corners.LOCKED

# Beta multiplier: unit NMOS of two 10 um fingers, K units in the source-degenerated side
RATIO = 8
CORE_LENGTH, CORE_FINGER, CORE_FINGERS = 2.0, 10.0, 2
PTAT_TARGET = 0.3e-6

# PMOS mirrors of the PTAT and CTAT currents. The rdrain source is one finger of the PTAT
# mirror, so the PTAT current per finger is I_Mr.
MIRROR_LENGTH, MIRROR_FINGER = 10.0, 2.0

# CTAT branch, VGS of MC1 across RC
CTAT_LENGTH, CTAT_FINGER, CTAT_FINGERS = 2.0, 10.0, 2
CTAT_BIAS_FINGERS = 2
CTAT_TARGET = 0.45e-6
CTAT_UNIT = 75e-9

# NMOS mirror of I_Z, which sinks the PMOS masters' currents
ZERO_LENGTH, ZERO_FINGER = 5.0, 2.0
ZERO_TARGET = 0.3e-6
ZERO_UNIT_RANGE = (30e-9, 0.4e-6)
ROUNDING = 0.01

# The tables hold one temperature per process corner, so the PTAT share of I_Z was set with
# temperature() at tt models, where this share holds I_Z within about 1% from -40 to 85 C.
PTAT_SHARE = 0.5

# rppd of the kit: 12 nm wider than drawn, a head of 35 ohm um / W at each end
RPPD_WIDTH = 0.5
RPPD_SEGMENT = 100.0
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_WIDENING = 0.012
RPPD_HEAD = 35.0
RPPD_TC1, RPPD_TC2, RPPD_HEAD_TC1 = 170e-6, 0.4e-6, -950e-6
TNOM = 27.0

# Start-up. CS lifts su with vdd at power-up, MS1 then pulls the PMOS gates down, and MS2
# empties su once the core runs, so that neither draws a steady current.
STARTUP = {
    "MS1": Mos(NMOS, 2.0, 1.0, 1),
    "MS2": Mos(NMOS, 2.0, 2.0, 1),
    "CS": Capacitor(10.0, 10.0),
}

# Followers of Mf's and Mr's gates. Each PMOS sits in a well of its own, so its VSG is one VGS of Mr
# wherever in and vref lie. MCC and MCD set both followers' currents so that Mr carries I_Mr, and CR
# makes rdrain the loop's dominant pole. MCL lifts MCC's source by one VGS, so that rdrain leaves Mr
# well in saturation.
FOLLOWER_LENGTH, FOLLOWER_FINGER = 2.0, 2.0
FOLLOWER_TARGET = 0.2e-6
FOLLOWER_SOURCE = Mos(PMOS, 2.0, 2.0, 1)
CONTROL = Mos(NMOS, 2.0, 10.0, 1)
COMPENSATION = Capacitor(25.0, 25.0)

# Masters built as series stacks of single fingers of their slave, each stack with its bulk on its own
# source, so that a stack of n carries about 1/n of one finger's current at the same gate voltage. MPO
# is the por sink.
STACKS = {"MBN": 2, "MBP": 3, "MCA": 4, "MCB": 4, "MPO": 2}

# Low-pass filters on the lines into the signal path. The master drives its line through a stack of long,
# narrow units at VDS = 0, whose common gate sits one VGS of a wide replica above the master, so that each
# unit conducts as a resistor of about UT over its saturation current. The replica carries one finger of
# the master's own feed (a new PTAT finger on vcasc, whose master is sunk from below). Every capacitor sits
# on the side from which its line starts at power-up, where the stack conducts hard.
@dataclass(frozen=True)
class Filter:
    line: str
    device: str
    feed: str
    rail: str


FILTERS = {
    "N": Filter("vbn", NMOS, "vbn_ptat", "vss"),
    "C": Filter("vbc", NMOS, "feed_ptat", "vss"),
    "P": Filter("vbp", PMOS, "vbp_sink", "vdd"),
    "K": Filter("vcasc", NMOS, "", "vss"),
}
FILTER_LENGTH = 10.0
FILTER_UNIT_WIDTH = 0.5
FILTER_REPLICA_FINGERS, FILTER_REPLICA_FINGER = 10, 2.0
FILTER_CAP = 1e-12
FILTER_CORNER = 1e3
FILTER_UNITS = 8
FILTER_REPLICA_VGS = 0.85
STACKS |= {f"ML{key}": FILTER_UNITS for key in FILTERS}

# Power-on pulse. CP lifts por with vdd, and MPO, on MN1's gate, drains CP once the core runs.
POR_SINK = Mos(NMOS, 2.0, 10.0, 1)
POR_FALL = 200e-6
POR_LEVEL = 0.5

# Worst vref error of the tables that the replica may take to save fingers, three quarters of the tolerance,
# because each finger more costs its feed
REPLICA_MARGIN = 1.5e-3

DIODE_STEPS = 12
SETTLE_BAND = 0.02


class BiasError(ValueError):
    """Needs that the bias cell can't meet, or a kit or table that it can't use."""


# Needs of the channel

@dataclass(frozen=True)
class Slave:
    """A device of the channel that the cell biases or copies: magnitudes, current at tt."""

    device: str
    length: float
    finger_width: float
    fingers: int
    current: float
    vds: float = None

    def __post_init__(self):
        if self.device not in (NMOS, PMOS):
            raise BiasError(f"a slave is {NMOS} or {PMOS}, not {self.device}")
        if not (isinstance(self.fingers, int) and self.fingers >= 1):
            raise BiasError(f"{self.device} needs a whole, positive number of fingers, not {self.fingers}")
        if not self.current > 0:
            raise BiasError(f"{self.device} of L = {self.length:g} um needs a positive current, not {self.current:g} A")
        if self.length <= 0 or self.finger_width <= 0:
            raise BiasError(f"{self.device} needs a positive L and finger width")

    @property
    def density(self):
        return self.current / (self.fingers * self.finger_width)

    def mos(self, fingers=None, current=None):
        fingers = self.fingers if fingers is None else fingers
        return Mos(self.device, fingers * self.finger_width, self.length, fingers,
                   self.current if current is None else current)


@dataclass(frozen=True)
class Needs:
    """What the channel asks of csa_bias, at tt. VSB of M4 is M2's VSG, and M8's is M1's drain."""

    # Current sources and the cascode
    m5: Slave = Slave(NMOS, 5.0, 2.0, 1, 3.2e-6, vds=0.7)
    m6: Slave = Slave(PMOS, 2.0, 2.0, 4, 12e-6, vds=2.7)
    m2: Slave = Slave(PMOS, 5.0, 2.0, 4, 16e-6)
    m4: Slave = Slave(PMOS, 1.0, 2.0, 2, 3.2e-6)

    # Input device and its cascode, which the replicas copy
    m1: Slave = Slave(NMOS, 0.55, 10.0, 17, 16e-6)
    m8: Slave = Slave(NMOS, 1.0, 10.0, 2, 16e-6, vds=1.0)
    replica_current: float = 0.5e-6
    replica_finger_width: float = 10.0
    cascode_finger_width: float = 2.0
    vref_tolerance: float = 2e-3

    # Replica of Mf, its PTAT current and the voltage of rdrain
    mr: Mos = Mos(NMOS, 90.0, 10.0, 9)
    mr_current: float = 44e-9
    rdrain: float = 1.2
    # Fingers of each gate follower; 0 lets size() choose them at tt
    follower_fingers: int = 0

    # Feed of the shaper's diode stack at vbs, and the voltage of vbs
    shaper_feed: float = 0.5e-6
    shaper_drain: float = 1.3

    def __post_init__(self):
        for name, value in (("I_Mr", self.mr_current), ("the replica's current", self.replica_current),
                            ("the shaper's feed", self.shaper_feed)):
            if not value > 0:
                raise BiasError(f"{name} must be positive, not {value:g} A")
        for width in (self.replica_finger_width, self.cascode_finger_width):
            if width not in (2.0, 10.0):
                raise BiasError(f"the replicas are drawn from 2 or 10 um fingers, not {width:g} um")
        for name in ("m5", "m1", "m8"):
            if getattr(self, name).device != NMOS:
                raise BiasError(f"{name.upper()} is an NMOS")
        for name in ("m6", "m2", "m4"):
            if getattr(self, name).device != PMOS:
                raise BiasError(f"{name.upper()} is a PMOS")
        for name in ("m5", "m6", "m8"):
            if getattr(self, name).vds is None:
                raise BiasError(f"{name.upper()} needs its VDS")
        if not self.shaper_drain > 0:
            raise BiasError(f"vbs must sit above vss, not at {self.shaper_drain:g} V")


# rppd

def resistance(resistor, res="typ", temp=TNOM):
    """Resistance of an rppd at a resistor corner and temperature, as the kit's model gives it."""
    dt = temp - TNOM
    body = SHEET[res] * resistor.length / (resistor.width + RPPD_WIDENING) * (1 + RPPD_TC1 * dt + RPPD_TC2 * dt * dt)
    heads = 2 * RPPD_HEAD / resistor.width * (1 + RPPD_HEAD_TC1 * dt)
    return resistor.segments * (body + heads)


def rppd(ohms):
    """An rppd of RPPD_WIDTH with the given resistance at typical sheet and 27 C, in equal segments."""
    heads = 2 * RPPD_HEAD / RPPD_WIDTH
    per_um = SHEET["typ"] / (RPPD_WIDTH + RPPD_WIDENING)
    total = (ohms - heads) / per_um
    segments = max(1, math.ceil(total / RPPD_SEGMENT))
    length = round((ohms / segments - heads) / per_um, 2)
    if length <= 1.0:
        raise BiasError(f"an rppd of {ohms:g} ohm is too short to draw")
    return Resistor(RPPD_WIDTH, length, segments)


# Lookups at one corner

@functools.lru_cache(maxsize=None)
def table(device, corner, finger_width, folder, kit_name):
    return tables.load(device, corner, finger_width, Path(folder), kit_name)


class Tables:
    """Devices of the cell at one locked corner."""

    def __init__(self, case, folder, kit_name):
        self.case, self.folder, self.kit_name = case, str(folder), kit_name

    def table(self, device, finger_width):
        return table(device, self.case.name, float(finger_width), self.folder, self.kit_name)

    def current(self, device, length, finger_width, fingers, vgs, vds, vsb=0.0):
        vds = max(vds, 0.05)
        return tables.current_per_um(self.table(device, finger_width), length, vds, vsb, vgs) * fingers * finger_width

    def gate(self, device, length, finger_width, density, vds, vsb=0.0):
        vds = max(vds, 0.05)
        return tables.lookup(self.table(device, finger_width), length, vds, vsb, id_per_um=density)["vgs"]

    def diode(self, device, length, finger_width, density, vsb=0.0):
        vgs = 0.8
        for _ in range(DIODE_STEPS):
            new = self.gate(device, length, finger_width, density, vgs, vsb)
            if abs(new - vgs) < 1e-6:
                break
            vgs = new
        return new

    def mirror(self, vsg, vsd):
        """One finger of the PTAT or CTAT mirror."""
        return self.current(PMOS, MIRROR_LENGTH, MIRROR_FINGER, 1, vsg, vsd)

    def finger(self, slave, vgs, vds, vsb):
        """One finger of a slave's shape. The tables start at VDS = 50 mV. Below that the current is taken
        as a(1 - exp(-VDS/Vc)) through the two lowest points, which is linear in strong inversion and
        saturates within a few UT in weak inversion."""
        if vgs <= 0 or vds <= 0:
            return 0.0
        first, second = tables.VDS[:2]
        at = self.current(slave.device, slave.length, slave.finger_width, 1, vgs, max(vds, first), vsb)
        if vds >= first:
            return at
        ratio = at / self.current(slave.device, slave.length, slave.finger_width, 1, vgs, second, vsb)
        decay = min(max(1 / ratio - 1, 1e-6), 1 - 1e-6)
        return at * (1 - decay ** (vds / first)) / (1 - decay)

    def excess(self, slave, units, vg, current, drain=None):
        """What the top unit of a stack carries beyond current, with the common gate at vg over the stack's
        source and the top drain at drain (the gate unless given), when each unit below carries exactly
        that current."""
        drain = vg if drain is None else drain
        node = 0.0
        for _ in range(units - 1):
            if self.finger(slave, vg - node, drain - node, node) <= current:
                return -current
            node += brentq(lambda vds: self.finger(slave, vg - node, vds, node) - current, 0.0, drain - node,
                           xtol=1e-7)
        return self.finger(slave, vg - node, drain - node, node) - current

    def stack_gate(self, slave, units, current):
        """Gate of a diode-connected stack of single fingers of the slave that carries current."""
        single = self.diode(slave.device, slave.length, slave.finger_width, current / slave.finger_width)
        if units == 1:
            return single
        return brentq(lambda vg: self.excess(slave, units, vg, current), single, VGS_ANALOG, xtol=1e-6)

    def stack_current(self, slave, units, vg, drain=None):
        """Current of a stack of single fingers of the slave with its gate at vg, diode-connected unless
        its top drain is given."""
        single = self.finger(slave, vg, vg if drain is None else drain, 0.0)
        if units == 1:
            return single
        low = math.log(single / (4 * units))
        return math.exp(brentq(lambda x: self.excess(slave, units, vg, math.exp(x), drain), low, math.log(single),
                               xtol=1e-7))


# Design

@dataclass
class Plan:
    """Whole-finger choices and resistors of the cell."""

    ptat_fingers: int
    rb: Resistor
    ctat_bias_fingers: int
    rc: Resistor
    ctat_fingers: int
    zero_ptat: int = 0
    zero_ctat: int = 0
    zero_fingers: int = 1
    vbn_ptat: int = 0
    vbn_ctat: int = 0
    vbp_sink: int = 0
    casc_top: int = 1
    casc_sink: int = 0
    replica_fingers: int = 1
    feed_ptat: int = 0
    feed_ctat: int = 0
    vbs_ptat: int = 0
    vbs_ctat: int = 0
    stacks: dict = field(default_factory=lambda: dict(STACKS))
    por_cap: Capacitor = None


@dataclass
class Bias:
    """The sized cell: its devices, the design currents at tt and the tables' figures per corner."""

    needs: Needs
    plan: Plan
    devices: dict
    currents: dict
    predicted: dict
    warnings: list = field(default_factory=list)


def core(point, plan, vdd):
    """The beta multiplier at one corner: MN2's current, VSG of the PMOS gates, MN1's current and VGS."""
    ohms = resistance(plan.rb, point.case.res, point.case.temp)
    unit = CORE_FINGERS * CORE_FINGER

    def state(i2):
        vsg = point.diode(PMOS, MIRROR_LENGTH, MIRROR_FINGER, i2 / (plan.ptat_fingers * MIRROR_FINGER))
        vgs1 = 0.55
        for _ in range(4):
            i1 = plan.ptat_fingers * point.mirror(vsg, vdd - vgs1)
            vgs1 = point.diode(NMOS, CORE_LENGTH, CORE_FINGER, i1 / unit)
        drop = i2 * ohms
        if vgs1 - drop <= 0.01:
            return -i2, vsg, i1, vgs1
        i_mn2 = point.current(NMOS, CORE_LENGTH, CORE_FINGER, RATIO * CORE_FINGERS, vgs1 - drop, vdd - vsg - drop,
                              drop)
        return i_mn2 - i2, vsg, i1, vgs1

    low, high = PTAT_TARGET / 30, PTAT_TARGET * 30
    if not state(low)[0] > 0 > state(high)[0]:
        raise BiasError(f"the beta multiplier has no working point between {low:g} and {high:g} A at {point.case.name}")
    i2 = math.exp(brentq(lambda x: state(math.exp(x))[0], math.log(low), math.log(high), xtol=1e-7))
    _, vsg, i1, vgs1 = state(i2)
    return {"i2": i2, "vsg_p": vsg, "i_ptat": i1, "vgs_mn1": vgs1, "v_rb": i2 * ohms}


def ctat(point, plan, vdd, vsg_p):
    """VGS of MC1 across RC, and the CTAT mirror's gate."""
    ohms = resistance(plan.rc, point.case.res, point.case.temp)
    width = CTAT_FINGERS * CTAT_FINGER
    v_cb = 1.2
    for _ in range(6):
        i_b = plan.ctat_bias_fingers * point.mirror(vsg_p, vdd - v_cb)
        vgs_c1 = point.gate(NMOS, CTAT_LENGTH, CTAT_FINGER, i_b / width, v_cb)
        i_ctat = vgs_c1 / ohms
        vsg_c = point.diode(PMOS, MIRROR_LENGTH, MIRROR_FINGER, i_ctat / (plan.ctat_fingers * MIRROR_FINGER))
        vgs_c2 = point.gate(NMOS, CTAT_LENGTH, CTAT_FINGER, i_ctat / width, vdd - vsg_c - vgs_c1, vgs_c1)
        v_cb = vgs_c1 + vgs_c2
    return {"i_ctat_bias": i_b, "i_ctat": i_ctat, "vsg_c": vsg_c, "v_ct": vgs_c1, "v_cb": v_cb}


def operate(point, plan, needs):
    """Every current and voltage of the cell at one corner, from the tables."""
    vdd = point.case.vdd
    found = core(point, plan, vdd)
    found |= ctat(point, plan, vdd, found["vsg_p"])
    vsg_p, vsg_c = found["vsg_p"], found["vsg_c"]

    def feed(ptat_fingers, ctat_fingers, vsd):
        return ptat_fingers * point.mirror(vsg_p, vsd) + ctat_fingers * point.mirror(vsg_c, vsd)

    def fed_stack(slave, units, ptat_fingers, ctat_fingers):
        vgs = 1.0
        for _ in range(DIODE_STEPS):
            current = feed(ptat_fingers, ctat_fingers, vdd - vgs)
            vgs = point.stack_gate(slave, units, current)
        return current, vgs

    # I_Z and its NMOS mirror
    vgs_z = 0.7
    for _ in range(DIODE_STEPS):
        i_z = feed(plan.zero_ptat, plan.zero_ctat, vdd - vgs_z)
        vgs_z = point.diode(NMOS, ZERO_LENGTH, ZERO_FINGER, i_z / (plan.zero_fingers * ZERO_FINGER))
    found |= {"i_z": i_z, "vgs_z": vgs_z}

    def sink(fingers, vds):
        return fingers * point.current(NMOS, ZERO_LENGTH, ZERO_FINGER, 1, vgs_z, vds)

    # vbn and M5
    m5 = needs.m5
    found["i_vbn"], found["vbn"] = fed_stack(m5, plan.stacks["MBN"], plan.vbn_ptat, plan.vbn_ctat)
    found["i_m5"] = point.current(NMOS, m5.length, m5.finger_width, m5.fingers, found["vbn"], m5.vds)

    # vbp and M6
    m6 = needs.m6
    vsg = 1.0
    for _ in range(DIODE_STEPS):
        current = sink(plan.vbp_sink, vdd - vsg)
        vsg = point.stack_gate(m6, plan.stacks["MBP"], current)
    found |= {"i_vbp": current, "vbp": vdd - vsg}
    found["i_m6"] = point.current(PMOS, m6.length, m6.finger_width, m6.fingers, vsg, m6.vds)

    # vcasc from the stacks of M2's and M4's fingers, each with its bulk on its own source as M4's is
    m2, m4 = needs.m2, needs.m4
    # The vcasc filter's replica feeds the sink beside the stacks
    vsg_a, vsg_b = 1.2, 1.2
    for _ in range(DIODE_STEPS):
        i_b = sink(plan.casc_sink, vdd - vsg_a - vsg_b)
        i_k = point.mirror(vsg_p, vsg_a + vsg_b - FILTER_REPLICA_VGS)
        vsg_a = point.stack_gate(m2, plan.stacks["MCA"], (i_b - i_k) / plan.casc_top)
        vsg_b = point.stack_gate(m4, plan.stacks["MCB"], i_b - i_k)
    i_a = i_b
    vcasc = vdd - vsg_a - vsg_b
    vsg2 = point.diode(PMOS, m2.length, m2.finger_width, m2.density)
    c3 = vdd - vsg2
    for _ in range(DIODE_STEPS):
        c3 = vcasc + point.gate(PMOS, m4.length, m4.finger_width, m4.density, c3 - m5.vds)
    found |= {"i_casc": i_a, "vcasc": vcasc, "vsg2": vsg2, "c3": c3, "cascode_error": (vdd - c3) - vsg2}

    # Replicas of M1 and M8, and I_Mr
    m1, m8 = needs.m1, needs.m8
    width = needs.replica_finger_width
    i_mr = point.mirror(vsg_p, vdd - needs.rdrain)
    vbc = 1.2
    for _ in range(DIODE_STEPS):
        i_feed = feed(plan.feed_ptat, plan.feed_ctat, vdd - vbc)
        vref = point.diode(NMOS, m1.length, width, (i_feed + i_mr) / (plan.replica_fingers * width))
        vbc = vref + point.diode(NMOS, m8.length, needs.cascode_finger_width, i_feed / needs.cascode_finger_width,
                                 vref)
    first = m1.density * found["i_m5"] / needs.m5.current
    vgs1 = point.diode(NMOS, m1.length, m1.finger_width, first)
    drain = vgs1
    for _ in range(DIODE_STEPS):
        drain = vbc - point.gate(NMOS, m8.length, m8.finger_width, first / m1.finger_width * m8.finger_width
                                 * m1.fingers / m8.fingers, m8.vds, drain)
    found |= {"i_mr": i_mr, "i_feed": i_feed, "vref": vref, "vbc": vbc, "vgs1": vgs1, "vref_error": vref - vgs1,
              "drain_error": drain - vgs1}

    # Followers at Mr's VGS, in whole fingers near FOLLOWER_TARGET at tt
    vgs_r = point.gate(NMOS, needs.mr.length, needs.mr.finger_width, i_mr / needs.mr.width, needs.rdrain - vref, vref)
    per_um = tables.lookup(point.table(PMOS, FOLLOWER_FINGER), FOLLOWER_LENGTH, 1.0, 0.0, vgs=vgs_r)["id_per_um"]
    fingers = needs.follower_fingers or max(1, round(FOLLOWER_TARGET / (per_um * FOLLOWER_FINGER)))
    found |= {"vgs_r": vgs_r, "follower_fingers": fingers, "i_follower": per_um * FOLLOWER_FINGER * fingers}

    # Shaper feed into its diode stack
    found["i_vbs"] = feed(plan.vbs_ptat, plan.vbs_ctat, vdd - needs.shaper_drain)

    # por falls at MPO's current from vdd, and MPO carries nothing once por rests at vss
    found["i_por"] = point.stack_current(POR_SINK, plan.stacks["MPO"], found["vgs_mn1"], vdd / 2)
    found["por_fall"] = plan.por_cap.value * (vdd - POR_LEVEL) / found["i_por"]

    found["supply"] = (3 * found["i_follower"] + found["i_ptat"] + found["i2"] + found["i_ctat_bias"]
                       + found["i_ctat"] + i_z + found["i_vbn"] + found["i_vbp"] + i_a + i_feed + i_mr
                       + found["i_vbs"])
    return found


def square_cap(farads):
    """A square cap_cmim of about the given value, on a 10 nm grid."""
    a, b = MIM_AREA_F_PER_UM2, 4 * MIM_FRINGE_F_PER_UM
    side = round((-b + math.sqrt(b * b + 4 * a * farads)) / (2 * a), 2)
    return Capacitor(side, side)


def size(needs=Needs(), folder=FOLDER, kit_name=kit.KIT):
    """Size csa_bias for the channel's needs from the gm/ID tables."""
    try:
        kit.kit_root(kit_name)
    except kit.KitError as error:
        raise BiasError(str(error)) from None
    points = {name: Tables(kit.corner(name), folder, kit_name) for name in LOCKED}
    tt = points["tt"]
    vdd = tt.case.vdd
    warnings = []

    # PTAT per finger is I_Mr, at the rdrain source's own VSD
    vsg_p = tt.gate(PMOS, MIRROR_LENGTH, MIRROR_FINGER, needs.mr_current / MIRROR_FINGER, vdd - needs.rdrain)
    ptat_fingers = max(2, round(PTAT_TARGET / needs.mr_current))
    i2 = ptat_fingers * tt.mirror(vsg_p, vsg_p)
    vgs1 = 0.55
    for _ in range(4):
        i1 = ptat_fingers * tt.mirror(vsg_p, vdd - vgs1)
        vgs1 = tt.diode(NMOS, CORE_LENGTH, CORE_FINGER, i1 / (CORE_FINGERS * CORE_FINGER))

    # RB from the drop that MN2 needs
    def miss(drop):
        return tt.current(NMOS, CORE_LENGTH, CORE_FINGER, RATIO * CORE_FINGERS, vgs1 - drop, vdd - vsg_p - drop,
                          drop) - i2

    drop = brentq(miss, 0.0, vgs1 - 0.05, xtol=1e-7)
    rb = rppd(drop / i2)

    # RC from MC1's VGS
    ctat_fingers = max(1, round(CTAT_TARGET / CTAT_UNIT))
    v_cb = 1.2
    for _ in range(4):
        i_b = CTAT_BIAS_FINGERS * tt.mirror(vsg_p, vdd - v_cb)
        vgs_c1 = tt.gate(NMOS, CTAT_LENGTH, CTAT_FINGER, i_b / (CTAT_FINGERS * CTAT_FINGER), v_cb)
        v_cb = 2 * vgs_c1 + 0.1
    plan = Plan(ptat_fingers, rb, CTAT_BIAS_FINGERS, rppd(vgs_c1 / CTAT_TARGET), ctat_fingers)

    # Both mirrors at every corner
    states = {}
    for name, point in points.items():
        states[name] = core(point, plan, point.case.vdd)
        states[name] |= ctat(point, plan, point.case.vdd, states[name]["vsg_p"])

    def units(name, drain):
        point, state = points[name], states[name]
        vsd = point.case.vdd - drain
        return point.mirror(state["vsg_p"], vsd), point.mirror(state["vsg_c"], vsd)

    # I_Z from PTAT and CTAT units in the share that holds it over temperature
    u_p, u_c = units("tt", 0.7)
    plan.zero_ctat = max(1, round((1 - PTAT_SHARE) * ZERO_TARGET / u_c))
    plan.zero_ptat = max(1, round(PTAT_SHARE / (1 - PTAT_SHARE) * plan.zero_ctat * u_c / u_p))
    i_z = plan.zero_ptat * u_p + plan.zero_ctat * u_c
    ctat_share = plan.zero_ctat * u_c / i_z

    # Masters' currents at tt
    m5, m6, m2, m4 = needs.m5, needs.m6, needs.m2, needs.m4
    stacks = plan.stacks
    vgs5 = tt.gate(NMOS, m5.length, m5.finger_width, m5.density, m5.vds)
    i_vbn = tt.stack_current(m5, stacks["MBN"], vgs5)
    vsg6 = tt.gate(PMOS, m6.length, m6.finger_width, m6.density, m6.vds)
    i_vbp = tt.stack_current(m6, stacks["MBP"], vsg6)

    # vcasc where one finger each of M2 and M4 at M4's finger current would put it
    single = m4.current / m4.fingers
    plan.casc_top = 1
    vsg_a = tt.diode(PMOS, m2.length, m2.finger_width, single / m2.finger_width)
    vsg_b = tt.diode(PMOS, m4.length, m4.finger_width, single / m4.finger_width)
    vcasc = vdd - vsg_a - vsg_b
    if vcasc < 0.1:
        raise BiasError(f"vcasc = vdd - VSG2 - VSG4 = {vcasc:.3f} V at tt leaves the NMOS below it no room; "
                        "M2 or M4 must run at a lower density")

    # Stack current that keeps it there
    def casc_miss(x):
        return tt.stack_gate(m2, stacks["MCA"], math.exp(x)) + tt.stack_gate(m4, stacks["MCB"], math.exp(x)) - (
            vdd - vcasc)

    deepest = max(stacks["MCA"], stacks["MCB"])
    i_casc_b = math.exp(brentq(casc_miss, math.log(single / (4 * deepest)), math.log(single), xtol=1e-6))

    # NMOS mirror of I_Z with the least rounding of the sinks. The vcasc sink also takes its filter's replica.
    i_k = tt.mirror(vsg_p, vdd - vcasc - FILTER_REPLICA_VGS)
    sinks = ((i_vbp, vdd - vsg6), (i_casc_b + i_k, vcasc))
    best = None
    for fingers in range(1, 200):
        per_finger = i_z / fingers
        if not ZERO_UNIT_RANGE[0] <= per_finger <= ZERO_UNIT_RANGE[1]:
            continue
        vgs_z = tt.diode(NMOS, ZERO_LENGTH, ZERO_FINGER, per_finger / ZERO_FINGER)
        counts, worst = [], 0.0
        for current, vds in sinks:
            each = tt.current(NMOS, ZERO_LENGTH, ZERO_FINGER, 1, vgs_z, vds)
            count = round(current / each)
            counts.append(count)
            if current > 0.5 * each:
                worst = max(worst, abs(count * each - current) / current)
        if best is None or worst < best[0] - 1e-12:
            best = (worst, fingers, counts)
        if worst <= ROUNDING:
            break
    if best is None:
        raise BiasError(f"I_Z = {i_z:g} A can't be split into NMOS fingers of {ZERO_UNIT_RANGE[0]:g} to "
                        f"{ZERO_UNIT_RANGE[1]:g} A")
    plan.zero_fingers = best[1]
    plan.vbp_sink, plan.casc_sink = best[2]

    # vbn and vbs fed by the same mix as I_Z
    def mix(current, drain):
        u_p, u_c = units("tt", drain)
        ctat_fingers = round(current * ctat_share / u_c)
        return max(0, round((current - ctat_fingers * u_c) / u_p)), ctat_fingers

    plan.vbn_ptat, plan.vbn_ctat = mix(i_vbn, vgs5)
    plan.vbs_ptat, plan.vbs_ctat = mix(needs.shaper_feed, needs.shaper_drain)

    # CP for POR_FALL at MPO's current
    i_por = tt.stack_current(POR_SINK, stacks["MPO"], states["tt"]["vgs_mn1"], vdd / 2)
    plan.por_cap = square_cap(i_por * POR_FALL / (vdd - POR_LEVEL))

    # Replica stack: fingers and the PTAT share of its feed that hold vref at every locked corner
    choose_replica(points, states, plan, needs)

    if not needs.follower_fingers:
        needs = replace(needs, follower_fingers=operate(tt, plan, needs)["follower_fingers"])
    predicted = {name: operate(point, plan, needs) for name, point in points.items()}
    for name, figures in predicted.items():
        if figures["vcasc"] < 0.1:
            warnings.append(f"vcasc is {figures['vcasc']:.3f} V at {name}, so VSG2 + VSG4 fill the supply and the "
                            "sink below the stack leaves saturation")
        if abs(figures["vref_error"]) > needs.vref_tolerance:
            warnings.append(f"vref misses VGS1 by {figures['vref_error'] * 1e3:.2f} mV at {name}")
    devices = build(plan, needs, predicted["tt"])
    currents = {key: predicted["tt"][key] for key in ("i_ptat", "i2", "i_ctat_bias", "i_ctat", "i_z", "i_vbn",
                                                         "i_vbp", "i_casc", "i_feed", "i_mr", "i_vbs", "i_por",
                                                         "supply")}
    return Bias(needs, plan, devices, currents, predicted, warnings)


def choose_replica(points, states, plan, needs):
    """Fingers of the M1 replica and the PTAT and CTAT units of its feed: the fewest fingers whose worst
    vref error over the locked corners stays within REPLICA_MARGIN, or else the least worst error. A miss
    in the replica's density is worth its log over gm/ID in volts."""
    m1, m8 = needs.m1, needs.m8
    width, cascode = needs.replica_finger_width, needs.cascode_finger_width
    target = {}

    # M1 carries M5's current over the mirror's ratio, and M5 copies the vbn feed through its master
    def m5_current(name):
        state, point = states[name], points[name]
        vsd = point.case.vdd - 0.9
        feed = plan.vbn_ptat * point.mirror(state["vsg_p"], vsd) + plan.vbn_ctat * point.mirror(state["vsg_c"], vsd)
        vbn = point.stack_gate(needs.m5, plan.stacks["MBN"], feed)
        return point.current(NMOS, needs.m5.length, needs.m5.finger_width, needs.m5.fingers, vbn, needs.m5.vds)

    m5_tt = m5_current("tt")
    for name, point in points.items():
        density = m1.density * m5_current(name) / m5_tt
        vgs1 = point.diode(NMOS, m1.length, m1.finger_width, density)
        at = tables.lookup(point.table(NMOS, width), m1.length, vgs1, 0.0, vgs=vgs1)
        vbc = vgs1 + point.diode(NMOS, m8.length, cascode, needs.replica_current / cascode, vgs1)
        vsd = point.case.vdd - vbc
        state = states[name]
        target[name] = {
            "density": at["id_per_um"],
            "gm_id": at["gm_id"],
            "units": (point.mirror(state["vsg_p"], vsd), point.mirror(state["vsg_c"], vsd)),
            "i_mr": point.mirror(state["vsg_p"], point.case.vdd - needs.rdrain),
        }

    def worst(fingers, feed_ptat, feed_ctat):
        misses = []
        for each in target.values():
            total = feed_ptat * each["units"][0] + feed_ctat * each["units"][1] + each["i_mr"]
            misses.append(abs(math.log(total / (fingers * width * each["density"]))) / each["gm_id"])
        return max(misses)

    best = None
    tt = target["tt"]
    for fingers in range(1, 41):
        feed = tt["density"] * fingers * width - tt["i_mr"]
        if not 0.25 * needs.replica_current <= feed <= 2.5 * needs.replica_current:
            continue
        for feed_ctat in range(0, math.ceil(feed / tt["units"][1]) + 1):
            feed_ptat = round((feed - feed_ctat * tt["units"][1]) / tt["units"][0])
            if feed_ptat < 0:
                continue
            error = worst(fingers, feed_ptat, feed_ctat)
            score = (round(max(error, REPLICA_MARGIN), 4), fingers, error)
            if best is None or score < best[0]:
                best = (score, fingers, feed_ptat, feed_ctat)
    if best is None:
        raise BiasError(f"no replica of M1 in {width:g} um fingers takes a feed near {needs.replica_current:g} A")
    plan.replica_fingers, plan.feed_ptat, plan.feed_ctat = best[1:]


# Devices and netlist

NODES = {
    "MP1": ("ng", "pg", "vdd", "vdd"),
    "MP2": ("pg", "pg", "vdd", "vdd"),
    "MN1": ("ng", "ng", "vss", "vss"),
    "MN2": ("pg", "ng", "rs", "vss"),
    "RB": ("rs", "vss"),
    "MS1": ("pg", "su", "vss", "vss"),
    "MS2": ("su", "ng", "vss", "vss"),
    "CS": ("vdd", "su"),
    "MPO": ("por", "ng", "vss", "vss"),
    "CP": ("vdd", "por"),
    "MPB": ("cb", "pg", "vdd", "vdd"),
    "MC1": ("cb", "ct", "vss", "vss"),
    "MC2": ("pc", "cb", "ct", "vss"),
    "RC": ("ct", "vss"),
    "MQD": ("pc", "pc", "vdd", "vdd"),
    "MPZ": ("nz", "pg", "vdd", "vdd"),
    "MQZ": ("nz", "pc", "vdd", "vdd"),
    "MZD": ("nz", "nz", "vss", "vss"),
    "MPN": ("vbnm", "pg", "vdd", "vdd"),
    "MQN": ("vbnm", "pc", "vdd", "vdd"),
    "MBN": ("vbnm", "vbnm", "vss", "vss"),
    "MBP": ("vbpm", "vbpm", "vdd", "vdd"),
    "MZP": ("vbpm", "nz", "vss", "vss"),
    "MCA": ("cmid", "cmid", "vdd", "vdd"),
    "MCB": ("vcascm", "vcascm", "cmid", "cmid"),
    "MZB": ("vcascm", "nz", "vss", "vss"),
    "MPS": ("vbs", "pg", "vdd", "vdd"),
    "MQS": ("vbs", "pc", "vdd", "vdd"),
    "MPF": ("vbcm", "pg", "vdd", "vdd"),
    "MQF": ("vbcm", "pc", "vdd", "vdd"),
    "MRC": ("vbcm", "vbcm", "vref", "vss"),
    "MRF": ("vref", "vref", "vss", "vss"),
    "MPR": ("rdrain", "pg", "vdd", "vdd"),
    "MFP": ("vss", "in", "gate", "gate"),
    "MRP": ("vss", "vref", "rgate", "rgate"),
    "MFS": ("gate", "vctl", "vdd", "vdd"),
    "MRS": ("rgate", "vctl", "vdd", "vdd"),
    "MCD": ("vctl", "vctl", "vdd", "vdd"),
    "MCC": ("vctl", "rdrain", "cs", "vss"),
    "MCL": ("cs", "cs", "vss", "vss"),
    "CR": ("rdrain", "vss"),
}



def filter_nodes():
    """Each filter's stack from the master to the line, its replica, the replica's feed and the capacitor."""
    found = {}
    for key, line in FILTERS.items():
        master, gate = f"{line.line}m", f"g{line.line}"
        bulk = "vdd" if line.device == PMOS else "vss"
        found[f"ML{key}"] = (master, gate, line.line, bulk)
        found[f"MG{key}"] = (gate, gate, master, bulk)
        found[f"ME{key}"] = (gate, "nz", "vss", "vss") if line.device == PMOS else (gate, "pg", "vdd", "vdd")
        found[f"CL{key}"] = ("vdd", line.line) if line.rail == "vdd" else (line.line, "vss")
    return found


NODES |= filter_nodes()


STACKED = re.compile(r"^(\D+)(\d*)$")


def unit_names(base, units):
    """The units of a stack, top first: the named master, then base2, base3 and so on."""
    return [base] + [f"{base}{n}" for n in range(2, units + 1)]


def nodes(name, devices):
    """Drain, gate, source and bulk of a device, or the two ends of a passive. Units of a stack sit in
    series between its master's drain and source, on nodes such as mbn_1, and share its gate and bulk."""
    found = STACKED.match(name)
    base = found.group(1) if found else None
    if base not in STACKS:
        return NODES[name]
    units = stack_units(devices, base)
    drain, gate, source, bulk = NODES[base]
    n = int(found.group(2) or 1)
    return (drain if n == 1 else f"{base.lower()}_{n - 1}", gate, source if n == units else f"{base.lower()}_{n}",
            bulk)


def stack_units(devices, base):
    units = 0
    while unit_names(base, units + 1)[-1] in devices:
        units += 1
    return units


def mirror(fingers, current):
    return Mos(PMOS, fingers * MIRROR_FINGER, MIRROR_LENGTH, fingers, current)


def nmos(length, finger_width, fingers, current):
    return Mos(NMOS, fingers * finger_width, length, fingers, current)


def build(plan, needs, at):
    """The cell's devices, each with its current at tt."""
    i_p, i_c = at["i_ptat"] / plan.ptat_fingers, at["i_ctat"] / plan.ctat_fingers
    i_n = at["i_z"] / plan.zero_fingers
    width = needs.replica_finger_width
    found = {
        "MP1": mirror(plan.ptat_fingers, at["i_ptat"]),
        "MP2": mirror(plan.ptat_fingers, at["i2"]),
        "MN1": nmos(CORE_LENGTH, CORE_FINGER, CORE_FINGERS, at["i_ptat"]),
        "MN2": nmos(CORE_LENGTH, CORE_FINGER, RATIO * CORE_FINGERS, at["i2"]),
        "RB": plan.rb,
        **STARTUP,
        **stack("MPO", plan, replace(POR_SINK, current=0.0)),
        "CP": plan.por_cap,
        "MPB": mirror(plan.ctat_bias_fingers, at["i_ctat_bias"]),
        "MC1": nmos(CTAT_LENGTH, CTAT_FINGER, CTAT_FINGERS, at["i_ctat_bias"]),
        "MC2": nmos(CTAT_LENGTH, CTAT_FINGER, CTAT_FINGERS, at["i_ctat"]),
        "RC": plan.rc,
        "MQD": mirror(plan.ctat_fingers, at["i_ctat"]),
        "MPZ": mirror(plan.zero_ptat, plan.zero_ptat * i_p),
        "MQZ": mirror(plan.zero_ctat, plan.zero_ctat * i_c),
        "MZD": nmos(ZERO_LENGTH, ZERO_FINGER, plan.zero_fingers, at["i_z"]),
        "MPN": mirror(plan.vbn_ptat - 1, (plan.vbn_ptat - 1) * i_p),
        "MQN": mirror(plan.vbn_ctat, plan.vbn_ctat * i_c),
        **stack("MBN", plan, needs.m5.mos(1, at["i_vbn"])),
        **stack("MBP", plan, needs.m6.mos(1, at["i_vbp"])),
        "MZP": nmos(ZERO_LENGTH, ZERO_FINGER, plan.vbp_sink - 1, (plan.vbp_sink - 1) * i_n),
        **stack("MCA", plan, needs.m2.mos(plan.casc_top, at["i_casc"])),
        **stack("MCB", plan, needs.m4.mos(1, plan.casc_sink * i_n)),
        "MZB": nmos(ZERO_LENGTH, ZERO_FINGER, plan.casc_sink, plan.casc_sink * i_n),
        "MPF": mirror(plan.feed_ptat - 1, (plan.feed_ptat - 1) * i_p),
        "MQF": mirror(plan.feed_ctat, plan.feed_ctat * i_c),
        "MRC": nmos(needs.m8.length, needs.cascode_finger_width, 1, at["i_feed"]),
        "MRF": nmos(needs.m1.length, width, plan.replica_fingers, at["i_feed"] + at["i_mr"]),
        "MPR": mirror(1, at["i_mr"]),
        **followers(needs, at),
        "MPS": mirror(plan.vbs_ptat, plan.vbs_ptat * i_p),
        "MQS": mirror(plan.vbs_ctat, plan.vbs_ctat * i_c),
        **filters(plan, i_p, i_n),
    }
    return {name: device for name, device in found.items() if not isinstance(device, Mos) or device.fingers > 0}


def filters(plan, i_p, i_n):
    """Stacks, replicas, feeds and capacitors of the line filters, at the feed finger's current at tt."""
    found = {}
    for key, line in FILTERS.items():
        current = i_n if line.device == PMOS else i_p
        found |= stack(f"ML{key}", plan, Mos(line.device, FILTER_UNIT_WIDTH, FILTER_LENGTH, 1, 0.0))
        found[f"MG{key}"] = Mos(line.device, FILTER_REPLICA_FINGERS * FILTER_REPLICA_FINGER, FILTER_LENGTH,
                                FILTER_REPLICA_FINGERS, current)
        found[f"ME{key}"] = (nmos(ZERO_LENGTH, ZERO_FINGER, 1, current) if line.device == PMOS
                             else mirror(1, current))
        found[f"CL{key}"] = square_cap(FILTER_CAP)
    return found


def stack(base, plan, unit):
    return dict.fromkeys(unit_names(base, plan.stacks[base]), unit)


def followers(needs, at):
    """The two gate followers, their current sources and the loop that sets them."""
    fingers = at["follower_fingers"]
    current = at["i_follower"]
    follower = Mos(PMOS, fingers * FOLLOWER_FINGER, FOLLOWER_LENGTH, fingers, current)
    source = replace(FOLLOWER_SOURCE, current=current)
    return {"MFP": follower, "MRP": follower, "MFS": source, "MRS": source, "MCD": source,
            "MCC": replace(CONTROL, current=current), "MCL": replace(CONTROL, current=current), "CR": COMPENSATION}


def netlist(bias):
    """The .subckt of csa_bias, from a sized Bias or from its devices."""
    devices = getattr(bias, "devices", bias)
    lines = [f".subckt csa_bias {' '.join(PORTS)}"]
    for name, device in devices.items():
        lines.append(device.spice(name, *nodes(name, devices)))
    lines.append(".ends csa_bias")
    return "\n".join(lines) + "\n"


# ngspice

CELL = "xbias"

# Gate of MN1 that every .op starts from
CORE_NODESET = 0.5

# Stand-ins of the shaper's devices on vbs and por
SHAPER_STACK = Mos(NMOS, 40.0, 1.0, 4)
SHAPER_BOTTOM = Mos(NMOS, 2.0, 5.0, 1)
SHAPER_SWITCH = Mos(NMOS, 1.0, 1.0, 1)
PROBE = re.compile(r"@[\w.]+\[\w+\]")


def probe(name, device=NMOS):
    """Drain current of one of the cell's devices, read from the PSP instance inside it."""
    return f"@n.{CELL}.x{name.lower()}.n{device}[ide]"


def feedback_device():
    """Mf as the sizes file holds it."""
    from gotsa.sizes import read_cell
    return read_cell(None, "csa_feedback")["MF"]


def bench(bias, case, cell=None, ramp=None, mf=None):
    """The cell with copies of the slaves on ideal sources, and of Mf (from the sizes file unless given). With
    ramp, vdd rises from 0 V in that time."""
    needs = bias.needs
    m1, m2, m4, m5, m6, m8 = needs.m1, needs.m2, needs.m4, needs.m5, needs.m6, needs.m8
    mf = mf or feedback_device()
    supply = f"dc {case.vdd:g}" + (f" pwl(0 0 {ramp:g} {case.vdd:g})" if ramp else "")

    # M1, M2 and M4 follow M5's current in their ratio to it, as the amplifier's loop makes them do
    def follow(name, positive, negative, slave):
        return f"F{name} {positive} {negative} V5 {-slave.current / m5.current:.6g}"

    return "\n".join([
        f"csa_bias at {case.name}",
        case.sections() + f".temp {case.temp:g}",
        cell or netlist(bias),
        f"Vdd vdd 0 {supply}",
        f"Vload vload 0 {supply}",
        "* The core also rests with no current, and a bare .op may land there. The nodeset steers it to the",
        "* conducting state. With vdd at 0 V, where the ramp starts, there is no other state to steer to.",
        f".nodeset v({CELL}.ng)={CORE_NODESET:g}",
        f"{CELL.upper()} {' '.join('0' if port == 'vss' else port for port in PORTS)} csa_bias",
        "* M5 and M6 at their drain voltages",
        m5.mos().spice("M5", "d5", "vbn", "0", "0"),
        f"V5 d5 0 {m5.vds:g}",
        m6.mos().spice("M6", "d6", "vbp", "vload", "vload"),
        f"V6 d6 0 {case.vdd - m6.vds:g}",
        "* M1 as a diode at in, M2 as a diode, and a copy of M1 under M8",
        follow("1", "vload", "in", m1),
        m1.mos().spice("M1", "in", "in", "0", "0"),
        follow("2", "g2", "0", m2),
        m2.mos().spice("M2", "g2", "g2", "vload", "vload"),
        m1.mos().spice("M1B", "d1", "in", "0", "0"),
        m8.mos().spice("M8", "d8", "vbc", "d1", "0"),
        "E8 d8 0 g2 0 1",
        "* M4 in its own well, from c3 into M5's drain voltage",
        follow("4", "vload", "c3", m4),
        m4.mos().spice("M4", "d4", "vcasc", "c3", "c3"),
        f"V4 d4 0 {m5.vds:g}",
        "* Mf with fb at in, as with no leakage current, and Mr",
        mf.spice("MF", "fb", "gate", "in", "0"),
        "EF fb 0 in 0 1",
        needs.mr.spice("MR", "rdrain", "rgate", "vref", "0"),
        "* The shaper's diode stack on vbs, and its preset switch on por",
        "VS vbs sq 0",
        SHAPER_STACK.spice("MQ", "sq", "sq", "nb", "0"),
        SHAPER_BOTTOM.spice("MSB", "nb", "nb", "0", "0"),
        SHAPER_SWITCH.spice("MW", "0", "por", "0", "0"),
    ]) + "\n"


FIGURES = {
    "i_m5": "-i(v5)",
    "i_m6": "i(v6)",
    "i_ptat": probe("MN1"),
    "i_z": probe("MZD"),
    "i_mr": f"@n.xmr.n{NMOS}[ide]",
    "vgs1": "v(in)",
    "vref": "v(vref)",
    "vref_error": "v(vref) - v(in)",
    "vbc": "v(vbc)",
    "drain_error": "v(d1) - v(in)",
    "vbn": "v(vbn)",
    "vbp": "v(vbp)",
    "vcasc": "v(vcasc)",
    "rdrain": "v(rdrain)",
    "vsg2": "v(vload) - v(g2)",
    "cascode_error": "v(g2) - v(c3)",
    "vgs_f": "v(gate) - v(in)",
    "vgs_r": "v(rgate) - v(vref)",
    "follower_error": "v(gate) - v(in) - v(rgate) + v(vref)",
    "vds_r": "v(rdrain) - v(vref)",
    "i_follower": probe("MFP", PMOS),
    "i_vbn": probe("MBN"),
    "i_vbs": "i(vs)",
    "vbs": "v(vbs)",
    "por": "v(por)",
    "supply": "-i(vdd)",
}

# Resistance of one unit of each filter's stack, at VDS = 0
FIGURES |= {f"unit_ohm_{line.line}": f"1 / @n.{CELL}.xml{key.lower()}.n{line.device}[gds]"
            for key, line in FILTERS.items()}


def saved(texts):
    """The save line for the device currents among the expressions."""
    return "save all " + " ".join(sorted({name for text in texts for name in PROBE.findall(text)}))


def op_deck(bias, case, cell=None, mf=None):
    lines = [bench(bias, case, cell, mf=mf), ".control", "option numdgt=8", saved(FIGURES.values()), "op"]
    for name, text in FIGURES.items():
        lines += [f"let {name} = {text}", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def characterise(bias, folder, which=None, kit_name=kit.KIT, mf=None):
    """An .op of the cell with its slaves at each case (every locked corner and crossing unless named)."""
    chosen = [case for case in corners.cases(corners.BIAS) if which is None or case.name in which]
    folder = Path(folder)
    mf = mf or feedback_device()

    def task(case):
        def run():
            figures = ngspice.run(op_deck(bias, case, mf=mf), folder / case.name, kit_name=kit_name).figures()
            missing = sorted(set(FIGURES) - set(figures))
            if missing:
                raise ngspice.SimulationError(f"{folder / case.name}: ngspice printed no {', '.join(missing)}")
            if figures["i_ptat"] < 0.1 * bias.currents["i_ptat"]:
                raise ngspice.SimulationError(f"{folder / case.name}: the .op found the zero-current state "
                                              f"(I_PTAT = {figures['i_ptat']:g} A)")
            return figures
        return run

    return dict(zip((case.name for case in chosen), ngspice.run_all([task(case) for case in chosen])))


def temperature(bias, folder, temps=(-40, -10, 27, 55, 85), kit_name=kit.KIT, mf=None):
    """I_Z, I_PTAT, M5's current and the shaper's feed over temperature at tt models and typical passives,
    3.3 V."""
    case = kit.Corner("tt_sweep", "tt", 3.3, 27.0)
    swept = {"i_z": probe("MZD"), "i_ptat": probe("MN1"), "i_m5": "-i(v5)", "i_vbs": "i(vs)"}
    lines = [bench(bias, case, mf=mf), ".control", "option numdgt=8", saved(swept.values())]
    for temp in temps:
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        lines += [f"set temp = {temp:g}", "op"]
        for name, text in swept.items():
            lines += [f"let {name}_{label} = {text}", f'echo "{name}_{label} = $&{name}_{label}"']
    lines += [".endc", ".end", ""]
    figures = ngspice.run("\n".join(lines), Path(folder), kit_name=kit_name).figures()
    found = {}
    for temp in temps:
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        missing = [name for name in swept if f"{name}_{label}" not in figures]
        if missing:
            raise ngspice.SimulationError(f"{folder}: ngspice printed no {', '.join(missing)} at {temp:g} C")
        found[temp] = {name: figures[f"{name}_{label}"] for name in swept}
    return found


def filter_corners(bias, figures):
    """Corner frequency of each filter at each case, from the units' resistance that characterise() read."""
    from gotsa.sizes import MIM_SCALE

    found = {}
    for case in corners.cases(corners.BIAS):
        if case.name not in figures:
            raise BiasError(f"no .op of csa_bias at {case.name}")
        for key, line in FILTERS.items():
            ohms = stack_units(bias.devices, f"ML{key}") * figures[case.name][f"unit_ohm_{line.line}"]
            farads = bias.devices[f"CL{key}"].value * MIM_SCALE[case.cap]
            found[(line.line, case.name)] = 1 / (2 * math.pi * ohms * farads)
    return found


def size_filters(bias, folder, kit_name=kit.KIT, mf=None):
    """The units of each filter's stack that hold its corner at or below FILTER_CORNER at every case. The
    units sit at VDS = 0 in series, so the stack's resistance is exactly units times one unit's."""
    figures = characterise(bias, folder, kit_name=kit_name, mf=mf)
    corners = filter_corners(bias, figures)
    for key, line in FILTERS.items():
        units = stack_units(bias.devices, f"ML{key}")
        highest = max(value for (name, _), value in corners.items() if name == line.line)
        bias.plan.stacks[f"ML{key}"] = max(1, math.ceil(units * highest / FILTER_CORNER))
    bias.devices = build(bias.plan, bias.needs, bias.predicted["tt"])
    return bias


# Start-up
RAMP = 10e-6
CHECK = 100e-6
STOP = 400e-6
STEP = 50e-9


def startup_deck(bias, case, cell=None, mf=None):
    """vdd rises from 0 V in RAMP. The transient starts from the operating point at vdd = 0, where every node
    sits at 0 V whatever the bench's nodeset, so no initial condition is given."""
    i_z, i_follower = probe("MZD"), probe("MFP", PMOS)
    return "\n".join([
        bench(bias, case, cell, ramp=RAMP, mf=mf),
        ".options reltol=1e-4 abstol=1e-14",
        ".control",
        saved([i_z, i_follower]),
        "op",
        f"let i_z_op = {i_z}",
        'echo "i_z_op = $&i_z_op"',
        f"let i_follower_op = {i_follower}",
        'echo "i_follower_op = $&i_follower_op"',
        f"tran {STEP / 2:g} {STOP:g} 0 {STEP:g}",
        f"wrdata startup.txt {i_z} {i_follower} v(por)",
        ".endc",
        ".end",
        "",
    ])


def settling(samples, reference):
    """The time after which the samples stay within SETTLE_BAND of the reference, or None if they never do."""
    settle = 0.0
    for time, value in samples:
        if abs(value - reference) > SETTLE_BAND * abs(reference):
            settle = time
    return settle if settle < samples[-1][0] else None


def startup(bias, folder, case, cell=None, reference=None, kit_name=kit.KIT, mf=None):
    """Power-up of the cell: I_Z of its own .op, I_Z at CHECK, and the time after which I_Z stays within
    SETTLE_BAND of the reference (that .op unless given), or None if it never does. The follower current
    is judged against its own .op. por is given at the end of the ramp and of the run, with the time from
    the end of the ramp after which it stays below POR_LEVEL (None if it is still above at the end)."""
    run = ngspice.run(startup_deck(bias, case, cell, mf), Path(folder), kit_name=kit_name)
    i_z_op, i_follower_op = run.figure("i_z_op"), run.figure("i_follower_op")
    reference = i_z_op if reference is None else reference
    path = Path(folder) / "startup.txt"
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: ngspice wrote no waveform")

    # wrdata gives each vector its own time column
    i_z, i_follower, por = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            time, value, again, follower, third, level = (float(word) for word in line.split())
        except ValueError:
            raise ngspice.SimulationError(f"{path}:{number}: not three pairs of a time and a value") from None
        if not again == third == time:
            raise ngspice.SimulationError(f"{path}:{number}: the three values are at different times")
        i_z.append((time, value))
        i_follower.append((time, follower))
        por.append((time, level))
    if len(i_z) < STOP / STEP:
        raise ngspice.SimulationError(f"{path}: {len(i_z)} samples, fewer than the {STOP / STEP:.0f} asked for")

    at_check = next(value for time, value in i_z if time >= CHECK)
    high = next(level for time, level in por if time >= RAMP)
    last = max(time for time, level in por if level >= POR_LEVEL) if high >= POR_LEVEL else None
    fall = last - RAMP if last is not None and last < por[-1][0] else None
    return {"i_z_op": i_z_op, "i_z_check": at_check, "i_z_end": i_z[-1][1], "settle": settling(i_z, reference),
            "i_follower_op": i_follower_op, "i_follower_end": i_follower[-1][1],
            "follower_settle": settling(i_follower, i_follower_op),
            "por_high": high, "por_fall": fall, "por_end": por[-1][1]}


def plan_of(devices):
    """The plan that a sized cell's devices carry, as the sizes file holds them."""

    def count(name):
        return devices[name].fingers if name in devices else 0

    for name in ("MP1", "RB", "MPB", "RC", "MQD", "MZD", "MCA", "MRF", "MBN", "MBP", "MCB", "CP"):
        if name not in devices:
            raise BiasError(f"csa_bias has no {name}")
    # The filters' replicas take one finger of the vbn, vbp and vbc feeds
    return Plan(count("MP1"), devices["RB"], count("MPB"), devices["RC"], count("MQD"), count("MPZ"), count("MQZ"),
                count("MZD"), count("MPN") + count("MEN"), count("MQN"), count("MZP") + count("MEP"), count("MCA"),
                count("MZB"), count("MRF"), count("MPF") + count("MEC"), count("MQF"), count("MPS"), count("MQS"),
                {base: stack_units(devices, base) for base in STACKS}, devices["CP"])


def predict(needs, devices, folder=FOLDER, kit_name=kit.KIT):
    """operate() of a sized cell at each locked corner."""
    plan = plan_of(devices)
    if "MFP" not in devices:
        raise BiasError("csa_bias has no MFP")
    needs = replace(needs, follower_fingers=devices["MFP"].fingers)
    return {name: operate(Tables(kit.corner(name), folder, kit_name), plan, needs) for name in LOCKED}
