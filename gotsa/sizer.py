"""Sizes every device of the channel from the specification of record and the gm/ID tables."""

import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from gotsa import bias, bias_noise, corners, enc, kit, loop, netlist, ngspice, operating, power, shaper, sizes, tables
from gotsa.operating import Currents, OperatingError
from gotsa.sizes import Capacitor, Mos
from gotsa.table_format import FOLDER

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
CORNERS = enc.CORNERS


class SizerError(RuntimeError):
    """A specification that the sizer can't meet or read."""


@dataclass(frozen=True)
class Specification:
    """The channel of record: the 1 pF strip at 1 us with 100 pA of leakage."""

    cdet: float = 1e-12
    ileak: float = 100e-12
    tau: float = 1e-6
    cf: float = 200e-15
    power: float = 150e-6
    vdd: float = 3.3
    # Phase margin the sizer holds at both Cdet of the loop row, and the row's own limit
    margin_cdet: tuple = (0.2e-12, 2e-12)
    least_margin: float = 62.0
    # Edge of out for 200 fC and the charge Mf may return during it
    charge: float = 200e-15
    edge: float = 250e-9
    returned: float = 0.008
    # Start-up: Cf discharged by Isat - leakage within this time in the worst sample
    startup: float = 1.5e-3
    # Shaper until it is sized: C1 into a virtual ground
    c1: float = 1.8e-12
    c2: float = 1.0e-12
    c3: float = 2.0e-12

    def __post_init__(self):
        for name in ("cdet", "ileak", "tau", "cf", "power", "vdd", "charge", "edge", "startup", "c1"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SizerError(f"{name} must be a positive number, not {value}")
        for cdet in self.margin_cdet:
            if not (math.isfinite(cdet) and cdet > 0):
                raise SizerError(f"Cdet of the loop row must be positive, not {cdet}")

    @property
    def front(self):
        return enc.Front(cdet=self.cdet, cf=self.cf, tau=self.tau, ileak=self.ileak)


# Choices of drawing: lengths in um and the gm/ID each device is sized for at tt
FINGER = {NMOS: 10.0, PMOS: 2.0}
M2_LENGTH = 5.0
M2_GM_ID = 2.6
M3_FINGERS = 1
M8 = (1.0, 14.0)
M4 = (1.0, 8.0)
M5_LENGTH = 10.0
M7 = (1.0, 14.0)
# M6 in fingers of 1 uA, so that its master in csa_bias needs no more
M6_LENGTH = 2.0
M6_FINGER_CURRENT = 1e-6

# Least VDS - Vdsat of every device at every corner
HEADROOM = 0.1

# Current steps of the stage currents, and the Cm and Rm grids
CURRENT_STEP = 0.5e-6
CM_UNIT = 5.0
CM_UNITS = range(1, 13)
RM_VALUES = tuple(range(5, 85, 5))

# Operating points of csa_bias that size its filters, and the supply bench at the power crossings
FILTER_RUNS = Path("build/size/filters")
POWER_RUNS = Path("build/size/power")

# Wiring at out and in, until the channel is routed and extracted
WIRING_OUT = 50e-15
WIRING_IN = 30e-15

# Mf and Mr: Mf one 2 um finger, sized for matching; Mr of 10 um fingers at the same L
MF_WIDTH = 2.0
MF_LENGTH = 10.0
MR_FINGER = 10.0
MISMATCH_NMOS = 7e-3  # V um, the kit's A_VT of sg13_hv_nmos
MISMATCH_PMOS = 4.5e-3
# Gate area of each of the two followers that drive the gates of Mf and Mr, in um^2
FOLLOWER_AREA = 32.0
SAMPLES_SIGMA = 2.0  # the worst of 30 samples lies about 2 sigma out
# DC level of in and vref, where the sources of Mf and Mr sit
LEVEL = 0.58


def nearest_fingers(current, per_finger):
    return max(1, round(current / per_finger))


def density(device, corner_name, length, vds, vsb, gm_id, folder, kit_name):
    """ID per finger of a device at a gm/ID, from the tables."""
    table = operating.table(device, corner_name, FINGER[device], folder, kit_name)
    return tables.lookup(table, length, vds, vsb, gm_id=gm_id)["id_per_um"] * FINGER[device]


def mos(device, length, fingers, current, finger=None):
    finger = finger or FINGER[device]
    return Mos(device, round(finger * fingers, 4), length, fingers, current)


# Steps of the sizing

def input_device(spec, mirror, budget, folder, kit_name):
    choice = enc.optimise(spec.front, budget, mirror=mirror, folder=folder, kit_name=kit_name)
    m1 = choice.m1
    return Mos(NMOS, m1.width, m1.length, m1.fingers, m1.current)


def amplifier(m1, stage2_fingers, stage3, folder, kit_name):
    """M2 to M8 for M1's current, with M2 in stage2_fingers fingers for M3's one, and stage 3 at stage3."""
    first = m1.current
    stage2 = first * M3_FINGERS / stage2_fingers
    vsg2 = 1.5
    per_finger = first / stage2_fingers
    table = operating.table(PMOS, "tt", FINGER[PMOS], folder, kit_name)
    for _ in range(6):
        vsg2 = tables.lookup(table, M2_LENGTH, vsg2, 0.0, id_per_um=per_finger / FINGER[PMOS])["vgs"]
    devices = {
        "M2": mos(PMOS, M2_LENGTH, stage2_fingers, first),
        "M3": mos(PMOS, M2_LENGTH, M3_FINGERS, stage2),
    }
    level = 0.6
    length, gm_id = M8
    devices["M8"] = mos(NMOS, length, nearest_fingers(first, density(NMOS, "tt", length, 1.0, level, gm_id, folder,
                                                                      kit_name)), first)
    length, gm_id = M4
    devices["M4"] = mos(PMOS, length, nearest_fingers(stage2, density(PMOS, "tt", length, 1.0, vsg2, gm_id, folder,
                                                                       kit_name)), stage2)
    length, gm_id = M7
    devices["M7"] = mos(NMOS, length, nearest_fingers(stage3, density(NMOS, "tt", length, level, 0.0, gm_id, folder,
                                                                       kit_name)), stage3)
    devices["M6"] = mos(PMOS, M6_LENGTH, math.ceil(stage3 / M6_FINGER_CURRENT - 1e-9), stage3)
    devices["M5"] = load_device(m1, devices, stage2, stage3, folder, kit_name)
    return devices


def load_device(m1, devices, stage2, stage3, folder, kit_name):
    """M5 in the fewest 2 um fingers that keep it out of triode at every corner, so its noise is least."""
    for fingers in range(1, 40):
        trial = dict(devices, M5=Mos(NMOS, fingers * FINGER[PMOS], M5_LENGTH, fingers, stage2))
        cells = {"csa_input": {"M1": m1}, "csa_amp": trial}
        try:
            points = [operating.solve(cells, Currents(stage2, stage3), name, folder, kit_name) for name in CORNERS]
        except OperatingError:
            continue
        if all(point.headroom("M5") >= HEADROOM for point in points):
            return trial["M5"]
    raise SizerError("no M5 of up to 40 fingers stays out of triode at every corner")


def headroom(cells, currents, folder, kit_name):
    """VDS - Vdsat of every device at every corner; a device below HEADROOM raises."""
    found = {}
    for name in CORNERS:
        point = operating.solve(cells, currents, name, folder, kit_name)
        found[name] = {device: point.headroom(device) for device in point.devices}
        short = {device: value for device, value in found[name].items() if value < HEADROOM}
        if short:
            words = ", ".join(f"{device} {value * 1000:.0f} mV" for device, value in short.items())
            raise SizerError(f"VDS - Vdsat below {HEADROOM * 1000:.0f} mV at {name}: {words}")
    return found


# The edge of out and the charge Mf returns during it

def out_capacitance(point, cells, spec):
    """Capacitance that M6 charges while out rises."""
    amp = cells["csa_amp"]
    m6, m7 = point.devices["M6"], point.devices["M7"]
    cm = amp["CM"].value if "CM" in amp else 0.0
    return spec.c1 + cm + WIRING_OUT + m6["cjd"] + m7["cjd"] + m6["cgd"] + m7["cgd"]


def input_capacitance(point, spec, cdet):
    m1 = point.devices["M1"]
    return cdet + m1["cgg"] + WIRING_IN


def edge_time(point, cells, spec, cdet=None):
    """10 to 90% rise of out for spec.charge, with M6's current charging the load and returning Q through Cf."""
    cdet = spec.cdet if cdet is None else cdet
    step = spec.charge / spec.cf
    cin = input_capacitance(point, spec, cdet)
    through_cf = spec.cf * cin / (cin + spec.cf)
    load = out_capacitance(point, cells, spec) + through_cf
    return 0.8 * step * load / point.devices["M6"]["id"]


def returned_charge(point, cells, spec, feedback, corner_name, folder, kit_name, cdet=None, follows=True, lag=0.0,
                    feed=None, steps=400):
    """Charge that Mf returns during the edge, above its rest current, for spec.charge at cdet.

    in dips by Q over the capacitance at in and comes back as out ramps at M6's current. With its gate
    held, Mf's VGS grows by the dip; with the gate following in, only its VSB falls. Its current is read
    from the tables, moderate inversion included.
    """
    cdet = spec.cdet if cdet is None else cdet
    cin = input_capacitance(point, spec, cdet)
    load = out_capacitance(point, cells, spec)
    slope = point.devices["M6"]["id"] / (load + spec.cf * cin / (cin + spec.cf))
    dip = spec.charge / (cin + spec.cf)
    duration = dip * (cin + spec.cf) / (spec.cf * slope)
    level = point.nodes["in"]
    table = operating.table(NMOS, corner_name, MF_WIDTH, folder, kit_name)
    mf = feedback["MF"]
    isat = feedback_current(feedback, corner_name, folder, kit_name, feed)
    rest = tables.lookup(table, mf.length, 0.3, level, id_per_um=isat / mf.width)["vgs"]
    # The follower's gate lags in by one time constant
    times = np.linspace(0.0, duration, steps + 1)
    current = []
    followed = 0.0
    for n, t in enumerate(times):
        depth = dip * (1 - t / duration)
        if not lag:
            followed = depth
        elif n:
            followed += (depth - followed) * (1 - math.exp(-(t - times[n - 1]) / lag))
        excess = depth - followed if follows else depth
        vsb = max(level - depth, 0.0)
        found = tables.lookup(table, mf.length, 0.3, vsb, vgs=rest + excess)
        current.append(found["id_per_um"] * mf.width - isat)
    return float(np.trapezoid(current, times))


def follower_lag(cells, point, folder, kit_name):
    """Time constant of Mf's gate behind in: the follower's gm into the capacitance of the gate node."""
    bias_cell, mf = cells["csa_bias"], cells["csa_feedback"]["MF"]
    follower, source = bias_cell["MFP"], bias_cell["MFS"]
    name, level = point.corner.name, point.nodes["in"]
    gate = operating.look(follower, name, 1.2, 0.0, folder, kit_name, id_per_um=follower.current / follower.width)
    feed = operating.look(source, name, point.corner.vdd - level - gate["vgs"], 0.0, folder, kit_name,
                          id_per_um=follower.current / source.width)
    channel = operating.look(mf, name, 0.3, level, folder, kit_name,
                             id_per_um=feedback_current(cells["csa_feedback"], name, folder, kit_name) / mf.width)
    load = channel["cgg"] + gate["cjs"] + gate["cgd"] + feed["cjd"] + feed["cgd"]
    return load / gate["gm"]


# Feedback: Mf, Mr and Isat

def feedback_current(feedback, corner_name, folder, kit_name, feed=None):
    """Isat of Mf at a corner: Mr's current in the ratio of the devices, both in saturation from the tables.

    Mr's current is the bias cell's own figure where given, else its design current scaled as PTAT.
    """
    mf, mr = feedback["MF"], feedback["MR"]
    feed = mr.current * feedback_scale(kit.corner(corner_name)) if feed is None else feed
    mr_table = operating.table(NMOS, corner_name, MR_FINGER, folder, kit_name)
    mf_table = operating.table(NMOS, corner_name, MF_WIDTH, folder, kit_name)
    vgs = tables.lookup(mr_table, mr.length, 0.6, LEVEL, id_per_um=feed / mr.width)["vgs"]
    return tables.lookup(mf_table, mf.length, 0.3, LEVEL, vgs=vgs)["id_per_um"] * mf.width


def feedback_scale(corner):
    """The PTAT current that feeds Mr, at a corner against tt: T over the rppd sheet."""
    return ((corner.temp + 273.15) / 300.15) * bias.SHEET["typ"] / bias.SHEET[corner.res]


def feedback_devices(spec, folder, kit_name):
    """Mf for matching, Mr to set Isat by the larger of the leakage rule and the start-up rule."""
    cold = kit.corner("ff_cold")
    sigma = math.hypot(MISMATCH_NMOS / math.sqrt(MF_WIDTH * MF_LENGTH),
                       math.sqrt(2) * MISMATCH_PMOS / math.sqrt(FOLLOWER_AREA))
    thermal = enc.thermal_voltage(cold.temp)
    spread = math.exp(-SAMPLES_SIGMA * sigma / (1.3 * thermal))

    # Leakage rule at ff_cold, and start-up with the resistors at the opposite extreme
    leakage = 4 * spec.ileak
    opposite = bias.SHEET["bcs"] / bias.SHEET["wcs"]
    startup = (spec.ileak + spec.cf * (cold.vdd - 0.55) / spec.startup) / (spread * opposite)
    isat_cold = max(leakage, startup)

    mf = Mos(NMOS, MF_WIDTH, MF_LENGTH, 1, 0.0)
    feed = 40e-9
    for fingers in range(1, 200):
        mr = mos(NMOS, MF_LENGTH, fingers, feed, MR_FINGER)
        trial = {"MF": mf, "MR": mr}
        if feedback_current(trial, "ff_cold", folder, kit_name) <= isat_cold:
            break
    else:
        raise SizerError("no Mr of up to 200 fingers brings Isat down to the start-up rule")

    # Scale the feed so that Isat at ff_cold meets the rule exactly with these fingers
    isat = feedback_current(trial, "ff_cold", folder, kit_name)
    feed *= isat_cold / isat
    feed = math.ceil(feed / 1e-9) * 1e-9
    return {"MF": mf, "MR": mos(NMOS, MF_LENGTH, fingers, feed, MR_FINGER)}, {
        "isat_leakage_a": leakage, "isat_startup_a": startup, "sigma_vt_v": sigma, "spread": spread}


def rf(feedback, corner_name, folder, kit_name, feed=None, ileak=Specification.ileak):
    """Small-signal resistance of Mf at rest, carrying the leakage in weak inversion: UT / (Isat - Ileak)."""
    isat = feedback_current(feedback, corner_name, folder, kit_name, feed)
    return enc.thermal_voltage(kit.corner(corner_name).temp) / (isat - ileak)


# The loop: least stage-2 current, then least Cm with its Rm

def network(point, cells, spec, cdet, rf_value):
    """loop.py's network at the point's corner, with Cm, Cf and Rm at that corner's passives."""
    amp, corner = cells["csa_amp"], point.corner
    mim = sizes.MIM_SCALE[corner.cap]
    rm = bias.resistance(amp["RM"], corner.res, corner.temp)
    conductance, capacitance = 0.0, 0.0
    if "shaper" in cells:
        conductance, capacitance = shaper.virtual_ground(cells["shaper"], corner)
    return loop.Network(point.devices, cdet, amp["CM"].value * mim, rm, spec.cf * mim, rf_value, spec.c1 * mim,
                        WIRING_OUT, WIRING_IN, conductance, capacitance)


def resistance(resistor):
    """Resistance of an rppd at tt from its length."""
    return bias.resistance(resistor)


def rm_resistor(ohms):
    return bias.rppd(ohms)


def cm_capacitor(units):
    return Capacitor(CM_UNIT, CM_UNIT, units)


def margins(cells, points, spec, rf_values):
    """Phase margin from loop.py at every corner and Cdet of the loop row."""
    found = {}
    for name, point in points.items():
        for cdet in spec.margin_cdet:
            found[(name, cdet)] = loop.analyse(network(point, cells, spec, cdet, rf_values[name]))
    return found


def compensation(cells, points, spec, rf_values):
    """The least Cm, with the Rm that gives it the most margin, that holds spec.least_margin everywhere."""
    for units in CM_UNITS:
        best = None
        for kilohms in RM_VALUES:
            trial = {**cells, "csa_amp": {**cells["csa_amp"], "CM": cm_capacitor(units),
                                          "RM": rm_resistor(kilohms * 1e3)}}
            try:
                results = margins(trial, points, spec, rf_values)
            except loop.LoopError:
                continue
            least = results[loop.worst(results)].pm_deg
            if best is None or least > best[0]:
                best = (least, trial, results)
        if best is not None and loop.holds(best[0], spec.least_margin):
            return best[1], best[2]
    raise SizerError(f"no Cm of up to {CM_UNITS[-1]} units holds {spec.least_margin:g} degrees")


# The whole channel

STAGE2_FINGERS = (6, 5, 4, 3)

# M1's current: the first try, its step, and the power the channel may draw at the worst power crossing at
# 3.3 V, 5 uW inside the specification's 150 uW
CURRENT_BUDGET = 12.5e-6
BUDGET_STEP = 0.5e-6
POWER_AIM = 145e-6
POWER_TRIES = 4
CF_UNITS = 8

# The edge model is a slew alone; the loop's own delay before M7 lets go is left out
EDGE_MARGIN = 0.85


@dataclass
class Design:
    """Every cell's elements and what the sizer predicts for them."""

    cells: dict
    predicted: dict = field(default_factory=dict)


def mirror_model(cells, point):
    """enc.Mirror of the sized mirror, at M1's current."""
    amp = cells["csa_amp"]
    m1 = cells["csa_input"]["M1"]
    return enc.Mirror(finger_width=FINGER[PMOS], reference=m1.current, m2_fingers=amp["M2"].fingers,
                      m3_fingers=amp["M3"].fingers, m2_length=amp["M2"].length,
                      m3_vds=round(point.devices["M3"]["vds"], 3), m5_fingers=amp["M5"].fingers, m5_length=amp["M5"].length,
                      m5_vds=round(point.nodes["v2"], 3), cascode_gm_id=round(point.devices["M8"]["gm_id"], 2),
                      m5_master_ratio=master_ratio(cells), m4_fingers=amp["M4"].fingers, m4_length=amp["M4"].length,
                      cascode_length=amp["M8"].length,
                      output_ratio=point.devices["M6"]["gm"] / point.devices["M7"]["gm"], cm=amp["CM"].value)


def master_ratio(cells):
    """M5's current over its master's: the master is a series stack of M5's fingers, so about M5's
    fingers times the stack's units. Behind the vbn filter the master's noise belongs to the bias term."""
    if "csa_bias" not in cells or "MLN" in cells["csa_bias"]:
        return 0.0
    units = sum(1 for name in cells["csa_bias"] if re.fullmatch(r"MBN\d*", name))
    return cells["csa_amp"]["M5"].fingers * units


def placeholder_mirror():
    return enc.Mirror(m2_length=M2_LENGTH, m2_fingers=5, m3_fingers=M3_FINGERS, m3_vds=1.4, m5_length=M5_LENGTH,
                      m5_fingers=1, m5_vds=0.7, cascode_gm_id=M8[1])


def design_currents(cells, folder=str(FOLDER), kit_name=kit.KIT, figures=None):
    """The stage currents at tt, and at each corner what csa_bias gives once it is sized, from its figures of
    bias.predict where given."""
    amp = cells["csa_amp"]
    if "csa_bias" not in cells:
        return Currents(amp["M5"].current, amp["M6"].current)
    found = figures or bias.predict(needs_of(cells, folder, kit_name), cells["csa_bias"], folder, kit_name)
    return Currents(amp["M5"].current, amp["M6"].current,
                    tuple((name, (each["i_m5"], each["i_m6"], each["vcasc"])) for name, each in found.items()))


def corner_network(corner_name, cdet, folder=str(FOLDER), kit_name=kit.KIT, path=sizes.FILE):
    """loop.py's network of the committed sizes at one corner, as the sizer holds it to its margin."""
    cells = sizes.load(path)
    point = solve_all(cells, folder, kit_name)[corner_name]
    feed = bias.predict(needs_of(cells, folder, kit_name), cells["csa_bias"], folder, kit_name)[corner_name]["i_mr"]
    return network(point, cells, Specification(), cdet, rf(cells["csa_feedback"], corner_name, folder, kit_name, feed))


def solve_all(cells, folder, kit_name, figures=None):
    currents = design_currents(cells, folder, kit_name, figures)
    return {name: operating.solve(cells, currents, name, folder, kit_name) for name in CORNERS}


# The bias cell for the amplifier as sized

def needs_of(cells, folder=str(FOLDER), kit_name=kit.KIT):
    """What csa_bias must give the amplifier and the feedback devices, from their sizes at tt."""
    amp, m1, mr = cells["csa_amp"], cells["csa_input"]["M1"], cells["csa_feedback"]["MR"]
    point = operating.solve(cells, Currents(amp["M5"].current, amp["M6"].current), "tt", folder, kit_name)

    def slave(mos, vds=None):
        return bias.Slave(mos.device, mos.length, mos.finger_width, mos.fingers, mos.current,
                          None if vds is None else round(vds, 3))

    # rdrain sits on the follower loop's control device, stacked on a diode like it
    level = point.nodes["in"]
    control = bias.CONTROL
    table = operating.table(NMOS, "tt", control.finger_width, folder, kit_name)
    density = bias.FOLLOWER_TARGET / control.width
    lifted = tables.lookup(table, control.length, 0.6, 0.0, id_per_um=density)["vgs"]
    rdrain = lifted + tables.lookup(table, control.length, 0.6, lifted, id_per_um=density)["vgs"]
    return bias.Needs(m5=slave(amp["M5"], point.nodes["v2"]), m6=slave(amp["M6"], point.corner.vdd - level),
                      m2=slave(amp["M2"]), m4=slave(amp["M4"]), m1=slave(m1),
                      m8=slave(amp["M8"], point.nodes["a1"] - level), replica_current=m1.current / m1.width * 10.0,
                      mr=mr, mr_current=mr.current, rdrain=round(rdrain, 3), **shaper_needs(cells, point))


def shaper_needs(cells, point):
    """The shaper's feed and the level of vbs at tt, for csa_bias."""
    if "shaper" not in cells:
        return {}
    elements = cells["shaper"]
    return {"shaper_feed": elements["MSB"].current,
            "shaper_drain": round(shaper.feed_level(elements, point.corner), 3)}


def bias_cell(cells, folder, kit_name):
    try:
        sized = bias.size(needs_of(cells, folder, kit_name), folder, kit_name)
    except bias.BiasError as error:
        raise SizerError(f"csa_bias: {error}") from None
    for warning in sized.warnings:
        print(f"size: csa_bias: {warning}")
    try:
        sized = bias.size_filters(sized, FILTER_RUNS, kit_name, mf=cells["csa_feedback"]["MF"])
    except (bias.BiasError, ngspice.SimulationError) as error:
        raise SizerError(f"csa_bias filters: {error}") from None
    units = ", ".join(f"{line.line} {bias.stack_units(sized.devices, 'ML' + key)}" for key, line in bias.FILTERS.items())
    print(f"size: csa_bias: filter units {units}")
    return sized.devices


def size(spec=Specification(), folder=str(FOLDER), kit_name=kit.KIT, log=print, shaping=None, budget=CURRENT_BUDGET):
    """Size the channel with M1 at budget; every figure the sizer relies on goes into the design's predictions.
    With the shaper's elements, the loop sees C1 through the shaper's virtual ground."""
    kit.kit_root(kit_name)
    m1 = input_device(spec, placeholder_mirror(), budget, folder, kit_name)
    log(f"size: M1 {m1.width:g}/{m1.length:g} um in {m1.fingers} fingers at {m1.current * 1e6:.1f} uA")
    feedback, startup = feedback_devices(spec, folder, kit_name)
    cf_side = sizes.FeedbackSizes(MF_WIDTH, MF_LENGTH, feedback["MR"].width, feedback["MR"].fingers,
                                  feedback["MR"].length, cf=spec.cf, cf_units=CF_UNITS).cf_side
    feedback["CF"] = Capacitor(cf_side, cf_side, CF_UNITS)
    rf_values = {name: rf(feedback, name, folder, kit_name) for name in CORNERS}

    # Least stage-2 current, then the stage-3 current for the edge with that Cm
    stage3 = 12e-6
    chosen = None
    for stage2_fingers in STAGE2_FINGERS:
        for _ in range(4):
            amp = amplifier(m1, stage2_fingers, stage3, folder, kit_name)
            cells = {"csa_input": {"M1": m1}, "csa_amp": amp, "csa_feedback": feedback}
            if shaping:
                cells["shaper"] = shaping
            try:
                headroom(cells, design_currents(cells), folder, kit_name)
            except (SizerError, OperatingError) as error:
                log(f"size: {stage2_fingers} fingers of M2: {error}")
                break
            points = solve_all(cells, folder, kit_name)
            try:
                cells, results = compensation(cells, points, spec, rf_values)
            except SizerError as error:
                log(f"size: {stage2_fingers} fingers of M2: {error}")
                break
            needed = edge_current(cells, points, spec)
            if needed <= stage3:
                chosen = cells, results
                break
            stage3 = needed
        if chosen:
            break
    if chosen is None:
        raise SizerError("no stage-2 current holds the phase margin with the edge in time")
    cells, results = chosen
    log(f"size: M2 in {cells['csa_amp']['M2'].fingers} fingers, stage 3 at {stage3 * 1e6:.1f} uA, "
        f"Cm {cells['csa_amp']['CM'].value * 1e15:.0f} fF, Rm {resistance(cells['csa_amp']['RM']) / 1e3:.0f} kohm")
    return Design(cells, {"results": results, "startup": startup, "rf": rf_values})


def edge_current(cells, points, spec):
    """Least stage-3 current, in CURRENT_STEP steps, whose edge stays within spec.edge at every corner."""
    worst = max(edge_time(point, cells, spec) * cells["csa_amp"]["M6"].current for point in points.values())
    needed = worst / (spec.edge * EDGE_MARGIN)
    return math.ceil(needed / CURRENT_STEP) * CURRENT_STEP


# Predictions

PREDICTED = Path("build/predicted.json")


def sized_enc(cells, corner_name, lines=None, spec=None, points=None, figures=None, folder=str(FOLDER),
             kit_name=kit.KIT):
    """enc.evaluate of the cells at a corner: M1 at its design current under the mirror as sized at tt, Rf and
    the shaper's feed at what csa_bias gives at the corner, Cf at the corner's MIM, and the noise of csa_bias's
    lines (enc.Lines) where given. points (solve_all) and figures (bias.predict) are computed unless given."""
    spec = spec or Specification()
    if figures is None:
        figures = bias.predict(needs_of(cells, folder, kit_name), cells["csa_bias"], folder, kit_name)
    points = points or solve_all(cells, folder, kit_name, figures)
    corner = points[corner_name].corner
    given = figures[corner_name]
    rf_value = rf(cells["csa_feedback"], corner_name, folder, kit_name, given["i_mr"])
    front = replace(spec.front, rf=rf_value, cin_extra=WIRING_IN, cf=spec.cf * sizes.MIM_SCALE[corner.cap])
    amplifier = shaper.amplifier(cells["shaper"], corner, folder, kit_name, feed=given["i_vbs"])
    m1 = cells["csa_input"]["M1"]
    return enc.evaluate(front, enc.Input(m1.width, m1.length, m1.current), corner_name,
                        mirror_model(cells, points["tt"]), amplifier, folder, kit_name, lines)


def predict(design, spec, folder, kit_name):
    """Every figure the sizer relies on, per corner: what gotsa agree and the doc hold against ngspice."""
    cells = design.cells
    needs = needs_of(cells, folder, kit_name)
    bias_figures = bias.predict(needs, cells["csa_bias"], folder, kit_name)
    points = solve_all(cells, folder, kit_name, bias_figures)

    # The noise of csa_bias's lines, from a .noise of the cell at each corner
    lines = bias_noise.corners(bias_noise.cell(needs, cells["csa_bias"], folder, kit_name, bias_figures),
                               FILTER_RUNS.parent / "bias_noise", CORNERS, kit_name, mf=cells["csa_feedback"]["MF"])
    feeds = {name: bias_figures[name]["i_mr"] for name in CORNERS}
    rf_values = {name: rf(cells["csa_feedback"], name, folder, kit_name, feeds[name]) for name in CORNERS}
    results = margins(cells, points, spec, rf_values)
    found = {"specification": {"cdet_f": spec.cdet, "ileak_a": spec.ileak, "tau_s": spec.tau, "cf_f": spec.cf},
             "corners": {}}
    for name, point in points.items():
        rf_value = rf_values[name]
        noise = sized_enc(cells, name, lines[name], spec, points, bias_figures, folder, kit_name)
        margins_found = {f"{cdet * 1e12:g}p": results[(name, cdet)] for cdet in spec.margin_cdet}
        lag = follower_lag(cells, point, folder, kit_name)
        charge = returned_charge(point, cells, spec, cells["csa_feedback"], name, folder, kit_name, lag=lag,
                                 feed=feeds[name])
        fixed = returned_charge(point, cells, spec, cells["csa_feedback"], name, folder, kit_name, follows=False,
                                feed=feeds[name])
        found["corners"][name] = {
            "gm1_s": point.devices["M1"]["gm"],
            "enc_e": {term: noise.terms[term] for term in enc.TERMS + ("total",)},
            "pm_deg": {cdet: result.pm_deg for cdet, result in margins_found.items()},
            "fc_hz": {cdet: result.fc_hz for cdet, result in margins_found.items()},
            "poles_hz": {cdet: result.poles for cdet, result in margins_found.items()},
            "headroom_v": {device: point.headroom(device) for device in point.devices},
            "vds_v": {device: point.devices[device]["vds"] for device in point.devices},
            "current_a": {device: point.devices[device]["id"] for device in point.devices},
            "nodes_v": point.nodes,
            "isat_a": feedback_current(cells["csa_feedback"], name, folder, kit_name, feeds[name]),
            "bias": {key: bias_figures[name][key] for key in ("i_z", "i_ptat", "i_mr", "i_m5", "i_m6", "vcasc",
                                                              "vref_error", "supply")},
            "rf_ohm": rf_value,
            "edge_s": edge_time(point, cells, spec),
            "returned_fraction": charge / spec.charge,
            "follower_lag_s": lag,
            "returned_fixed_gate_fraction": fixed / spec.charge,
        }
        corner = found["corners"][name]
        shaping = cells["shaper"]
        share = bias_figures[name]["i_z"] / bias_figures["tt"]["i_z"]
        shaper_current = share * shaping["MSN"].current
        corner["supply_a"] = (corner["current_a"]["M2"] + corner["current_a"]["M5"] + corner["current_a"]["M6"]
                              + bias_figures[name]["supply"] + shaper_current)
        corner["shaper"] = {"current_a": shaper_current, "rest_v": shaper.rest(shaping, point.corner, folder, kit_name),
                            "lowest_v": shaper.lowest(shaping, point.corner, spec.cf, spec.charge, folder, kit_name),
                            "tau_s": [shaper.tau(shaping, point.corner, code) for code in range(4)]}
    found["shaper_misses"] = shaper.check(cells["shaper"], spec.cf, corners.cases(corners.CROSSINGS), folder, kit_name)
    found["startup"] = design.predicted["startup"]
    return found


def write_predicted(found, path=PREDICTED):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    return path


def crossing_power(out=POWER_RUNS):
    """Power in W of the committed netlists at tt and at every power crossing, from the supply bench."""
    cases = [kit.corner("tt")] + list(corners.POWER)

    def task(corner):
        return lambda: power.measure(corner, out) * 1e-6

    return dict(zip((corner.name for corner in cases), ngspice.run_all([task(corner) for corner in cases])))


def next_budget(budget, found, stage2_fingers, aim=POWER_AIM, step=BUDGET_STEP):
    """A lower M1 current, in whole steps, for a design that draws more than aim at its worst power crossing,
    from the power at tt and at the crossings with M1 at budget. M1's branch and stage 2 follow M1's current,
    and the crossing draws its ratio to tt of every ampere."""
    crossings = {name: value for name, value in found.items() if name != "tt"}
    if "tt" not in found or not crossings:
        raise SizerError("the power at tt and at the crossings is needed to choose M1's current")
    name, worst = max(crossings.items(), key=lambda item: item[1])
    per_ampere = Specification.vdd * (1 + M3_FINGERS / stage2_fingers) * worst / found["tt"]
    steps = max(1, math.ceil(round((worst - aim) / (per_ampere * step), 6)))
    return round(budget - steps * step, 12), name, worst


def sized_for_power(spec, shaping, folder, kit_name):
    """The design with M1 at CURRENT_BUDGET, or lower until the channel draws no more than POWER_AIM at its
    worst power crossing."""
    budget = CURRENT_BUDGET
    for _ in range(POWER_TRIES):
        design = size(spec, folder, kit_name, shaping=shaping, budget=budget)
        design.cells["csa_bias"] = bias_cell(design.cells, folder, kit_name)
        sizes.dump(design.cells)
        netlist.write()
        found = crossing_power()
        lower, name, worst = next_budget(budget, found, design.cells["csa_amp"]["M2"].fingers)
        print(f"size: M1 at {budget * 1e6:.1f} uA draws {worst * 1e6:.1f} uW at {name}, "
              f"{found['tt'] * 1e6:.1f} uW at tt")
        if worst <= POWER_AIM:
            return design, found
        budget = lower
    raise SizerError(f"no M1 current within {POWER_TRIES} tries keeps the channel within "
                     f"{POWER_AIM * 1e6:g} uW at every power crossing")


def main(args):
    """gotsa size."""
    shaping = shaper.size()
    spec = replace(Specification(), c1=shaping["C1"].value, c2=shaping["C2"].value, c3=shaping["C3"].value)
    design, crossings = sized_for_power(spec, shaping, args.folder, args.kit)
    print(f"size: wrote {sizes.FILE}")
    for written in netlist.write():
        print(f"size: wrote {written}")
    found = predict(design, spec, args.folder, args.kit)
    found["power_crossings_w"] = crossings
    print(f"size: wrote {write_predicted(found)}")
    for name, corner in found["corners"].items():
        margins_text = ", ".join(f"{value:.1f} deg at {cdet}" for cdet, value in corner["pm_deg"].items())
        print(f"size: {name}: ENC {corner['enc_e']['total']:.0f} e-, {margins_text}, edge "
              f"{corner['edge_s'] * 1e9:.0f} ns, Mf returns {corner['returned_fraction']:.2%}, "
              f"least headroom {min(corner['headroom_v'].values()) * 1000:.0f} mV")
    missed = misses(found, spec)
    for line in missed:
        print(f"gotsa size: {line}", file=sys.stderr)
    return 1 if missed else 0


def misses(found, spec):
    """What the sized channel misses once csa_bias gives its own currents, as messages."""
    missed = []
    for name, corner in found["corners"].items():
        for cdet, value in corner["pm_deg"].items():
            if not loop.holds(value, spec.least_margin):
                missed.append(f"{value:.1f} deg at {name} and {cdet} is below {spec.least_margin:g} deg")
        if corner["edge_s"] > spec.edge * EDGE_MARGIN:
            missed.append(f"the edge of {corner['edge_s'] * 1e9:.0f} ns at {name} is past "
                          f"{spec.edge * EDGE_MARGIN * 1e9:.0f} ns")
        if corner["returned_fraction"] > spec.returned:
            missed.append(f"Mf returns {corner['returned_fraction']:.2%} of {spec.charge * 1e15:g} fC at {name}, "
                          f"over {spec.returned:.1%}")
        if min(corner["headroom_v"].values()) < HEADROOM:
            missed.append(f"a device has less than {HEADROOM * 1000:.0f} mV above Vdsat at {name}")
        if corner["supply_a"] * spec.vdd > spec.power:
            missed.append(f"the channel draws {corner['supply_a'] * 1e6:.1f} uA at {name}, "
                          f"{corner['supply_a'] * spec.vdd * 1e6:.0f} uW at {spec.vdd:g} V")
    for name, value in found.get("power_crossings_w", {}).items():
        if value > spec.power:
            missed.append(f"the channel draws {value * 1e6:.1f} uW at {name}")
    missed += found.get("shaper_misses", [])
    return missed
