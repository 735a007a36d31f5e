"""The shaper: an active CR of gain C1/C2 around a self-biased class-AB amplifier, then an RC, both trimmed."""

from gotsa import bias, enc, kit, tables
from gotsa.sizes import MIM_SCALE, Capacitor, Mos, mim_capacitance
from gotsa.table_format import FOLDER

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# Capacitors in units of about 200 fF, so that C1/C2 is a ratio of whole units
UNIT_SIDE = 11.5
C2_UNITS = 5
C3_UNITS = 10
CC_UNITS = 18

# Gain of the CR, bounded by the swing of the amplifier's output
GAIN = 1.8

# R2 and R3 as a base and two switched segments. Codes 0 to 3 (tp0 + 2 tp1, high opens a switch) give
# 0.80, 0.93, 1.06 and 1.19 of the nominal time constant. The span is a little wider than the plan's
# 0.82 to 1.18, because the RC product moves by 1.52 times from ff_cold to ss_hot.
BASE, FIRST, SECOND = 0.80, 0.13, 0.26

# The amplifier's finite gain and the edge of out lengthen the peak, so the nominal time constant sits
# below 1 us. This value puts ss_hot at code 0 and ff_cold at code 3 equally far inside the peaking-time
# row, 10 fC and 200 fC together, in the charge bench.
CENTRE = 0.83

# Amplifier at tt. MSN copies MSB in eight fingers; MQ sets the gate of MRS, which runs in weak-inversion
# triode as the DC path of the class-AB gate.
IDLE = 4e-6
MIRROR = 8
INPUT = (60.0, 2.0, 6)
PULL_DOWN = (2.0, 5.0)
GATE_BIAS = (40.0, 1.0, 4)
GATE_RESISTOR = (0.5, 25.0)
PRESET = (1.0, 1.0)
SWITCH = (40.0, 0.45, 4)

# Least room between the amplifier's output and either rail at 200 fC
RAIL_ROOM = 0.3


class ShaperError(ValueError):
    """A shaper that can't be sized or that misses a rule at some corner."""


def unit():
    return mim_capacitance(UNIT_SIDE)


def capacitor(units):
    return Capacitor(UNIT_SIDE, UNIT_SIDE, units)


def size(tau=1e-6, c1=None):
    """The shaper's elements. C1 is GAIN times C2 in whole units, unless c1 asks for another value."""
    c2 = capacitor(C2_UNITS)
    c1_units = round(GAIN * C2_UNITS) if c1 is None else max(1, round(c1 / unit()))
    c3 = capacitor(C3_UNITS)
    nominal = tau * CENTRE
    r2, r3 = nominal / c2.value, nominal / c3.value
    bias_current = IDLE / MIRROR
    found = {
        "C1": capacitor(c1_units),
        "C2": c2,
        "C3": c3,
        "CC": capacitor(CC_UNITS),
        "MSP": Mos(PMOS, INPUT[0], INPUT[1], INPUT[2], IDLE),
        "MSN": Mos(NMOS, MIRROR * PULL_DOWN[0], PULL_DOWN[1], MIRROR, IDLE),
        "MSB": Mos(NMOS, PULL_DOWN[0], PULL_DOWN[1], 1, bias_current),
        "MQ": Mos(NMOS, GATE_BIAS[0], GATE_BIAS[1], GATE_BIAS[2], bias_current),
        "MRS": Mos(NMOS, GATE_RESISTOR[0], GATE_RESISTOR[1], 1),
        "MSW": Mos(NMOS, PRESET[0], PRESET[1], 1),
    }
    for name, ohms in (("R2", r2), ("R3", r3)):
        found[f"{name}A"] = bias.rppd(FIRST * ohms)
        found[f"{name}B"] = bias.rppd(SECOND * ohms)
        found[f"{name}C"] = bias.rppd(BASE * ohms)
    for name in ("SW2A", "SW2B", "SW3A", "SW3B"):
        found[name] = Mos(PMOS, SWITCH[0], SWITCH[1], SWITCH[2])
    return found


# Drain, gate, source and bulk of each device; R2's switched segments sit at the virtual ground (vg),
# R3's at shout
NODES = {
    "C1": ("out", "vg"),
    "C2": ("vg", "so"),
    "C3": ("shout", "vss"),
    "CC": ("vg", "ng"),
    "R2A": ("vg", "r2a"),
    "R2B": ("r2a", "r2b"),
    "R2C": ("r2b", "so"),
    "SW2A": ("vg", "tp0", "r2a", "vdd"),
    "SW2B": ("r2a", "tp1", "r2b", "vdd"),
    "R3C": ("so", "r3b"),
    "R3B": ("r3b", "r3a"),
    "R3A": ("r3a", "shout"),
    "SW3B": ("r3b", "tp1", "r3a", "vdd"),
    "SW3A": ("r3a", "tp0", "shout", "vdd"),
    "MSP": ("so", "vg", "vdd", "vdd"),
    "MSN": ("so", "ng", "vss", "vss"),
    "MQ": ("vbs", "vbs", "nb", "vss"),
    "MSB": ("nb", "nb", "vss", "vss"),
    "MRS": ("ng", "vbs", "nb", "vss"),
    "MSW": ("ng", "por", "nb", "vss"),
}


def lines(elements):
    found = []
    for name, nodes in NODES.items():
        if name not in elements:
            raise ShaperError(f"the shaper has no {name}")
        found.append(elements[name].spice(name, *nodes))
    return found


# Figures from the tables

# The tables hold one temperature per process, so a crossing reads its process's locked corner
TABLE_OF = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}


def resistance(resistor, corner):
    return bias.resistance(resistor, corner.res, corner.temp)


def tau(elements, corner, code):
    """R2 C2 at a corner and trim code, with the MIM at its own corner."""
    segments = ["R2C"] + (["R2A"] if code & 1 else []) + (["R2B"] if code & 2 else [])
    return sum(resistance(elements[name], corner) for name in segments) * elements["C2"].value * MIM_SCALE[corner.cap]


def point(device, mos, corner, vds, current, folder, kit_name, vsb=0.0):
    table = enc.table(device, TABLE_OF[corner.process], mos.finger_width, folder, kit_name)
    return tables.lookup(table, mos.length, vds, vsb, id_per_um=current / mos.width)


def rest(elements, corner, folder=str(FOLDER), kit_name=kit.KIT):
    """Resting level of the amplifier's output, vdd - VSG of MSP at its idle current."""
    msp = elements["MSP"]
    level = corner.vdd - 0.7
    for _ in range(6):
        level = corner.vdd - point(PMOS, msp, corner, corner.vdd - level, msp.current, folder, kit_name)["vgs"]
    return level


def lowest(elements, corner, cf, charge=200e-15, folder=str(FOLDER), kit_name=kit.KIT):
    """Least level of the amplifier's output at charge, with Cf at the corner's MIM. The decay through R2
    during the edge is left out, so this errs low."""
    step = charge / (cf * MIM_SCALE[corner.cap])
    gain = elements["C1"].value / elements["C2"].value
    return rest(elements, corner, folder, kit_name) - gain * step


def check(elements, cf, cases, folder=str(FOLDER), kit_name=kit.KIT):
    """Misses of the swing rule at each case, as messages."""
    missed = []
    for corner in cases:
        top = rest(elements, corner, folder, kit_name)
        low = lowest(elements, corner, cf, folder=folder, kit_name=kit_name)
        if low < RAIL_ROOM or corner.vdd - top < RAIL_ROOM:
            missed.append(f"the shaper's amplifier spans {low:.2f} to {top:.2f} V at {corner.name}, "
                          f"closer than {RAIL_ROOM:g} V to a rail")
    return missed


def trimmed_tau(elements):
    """R2 C2 that the trim centres on at every corner, within half a step: the base segment over its share, at
    typical sheet and 27 C."""
    typical = kit.Corner("typical", "tt", 3.3, bias.TNOM)
    return resistance(elements["R2C"], typical) / BASE * elements["C2"].value


def amplifier(elements, corner, folder=str(FOLDER), kit_name=kit.KIT, cload=100e-15, feed=None):
    """enc.Shaper of these elements at a corner, with the amplifier's noise and gain from the tables. feed is the
    current that csa_bias gives the MQ over MSB stack, MSB's own current unless given; MSN copies MSB."""
    from gotsa import operating

    msp, msn, msb, mq, mrs = (elements[name] for name in ("MSP", "MSN", "MSB", "MQ", "MRS"))
    feed = msb.current if feed is None else feed
    table = TABLE_OF[corner.process]
    stack = operating.diode_vgs(msb, table, feed, 0.0, folder, kit_name)

    # MSP carries what MSN copies at the output's level, and sets that level
    level = rest(elements, corner, folder, kit_name)
    pull_down = enc.table(NMOS, table, msn.finger_width, folder, kit_name)
    for _ in range(4):
        idle = tables.current_per_um(pull_down, msn.length, level, 0.0, stack["vgs"]) * msn.width
        level = corner.vdd - point(PMOS, msp, corner, corner.vdd - level, idle, folder, kit_name)["vgs"]
    upper = point(PMOS, msp, corner, corner.vdd - level, idle, folder, kit_name)
    lower = point(NMOS, msn, corner, level, idle, folder, kit_name)
    gm_p, gm_n = upper["gm_id"] * idle, lower["gm_id"] * idle
    gm = gm_p + gm_n
    white = (upper["sid_per_um"] * msp.width + lower["sid_per_um"] * msn.width) / gm**2
    exponents = {device: kit.flicker_exponent(device, kit_name) for device in (PMOS, NMOS)}

    # MRS copies MQ in weak inversion at the ratio of their W/L, so its Isat is a fraction of the feed
    isat = feed * (mrs.width / mrs.length) / (mq.width / mq.length)
    gate_ohm = enc.thermal_voltage(corner.temp) / isat

    # Gain in band against R2 and R3 at the output
    load = 1 / sum(resistance(elements[name], corner) for name in ("R2A", "R2B", "R2C")) \
        + 1 / sum(resistance(elements[name], corner) for name in ("R3A", "R3B", "R3C"))
    outputs = upper["gds_id"] * idle + lower["gds_id"] * idle + load
    scale = MIM_SCALE[corner.cap]
    return enc.Shaper(elements["C1"].value * scale, elements["C2"].value * scale, elements["C3"].value * scale,
                      cload, white, upper["sfl_per_um"] * msp.width / gm**2, exponents[PMOS], gm_n / gm_p,
                      elements["CC"].value * scale, gate_ohm, gm / outputs,
                      pull_down_flicker=lower["sfl_per_um"] * msn.width / gm**2, pull_down_exponent=exponents[NMOS],
                      stack_white=stack["sid"], stack_flicker=stack["sfl"], stack_exponent=exponents[NMOS],
                      stack_conductance=stack["gm"] + stack["gds"], tau=trimmed_tau(elements))


def virtual_ground(elements, corner, folder=str(FOLDER), kit_name=kit.KIT):
    """Conductance and capacitance to ground that C1 meets at the virtual ground, at the loop's MHz.

    There C2 carries the amplifier's output current back, so the node looks resistive, gm C2/(C2 + Cso),
    in parallel with the gate of MSP, the gate of MSN behind Cc, and C2 in series with the output's
    capacitance Cso.
    """
    from gotsa import operating

    msp, msn = elements["MSP"], elements["MSN"]
    level = rest(elements, corner, folder, kit_name)
    table = TABLE_OF[corner.process]
    upper = operating.look(msp, table, corner.vdd - level, 0.0, folder, kit_name, id_per_um=msp.current / msp.width)
    lower = operating.look(msn, table, level, 0.0, folder, kit_name, id_per_um=msn.current / msn.width)
    scale = MIM_SCALE[corner.cap]
    c2 = elements["C2"].value * scale
    output = upper["cjd"] + lower["cjd"] + upper["cgd"] + lower["cgd"]
    gm = upper["gm"] + lower["gm"]
    cc = elements["CC"].value * scale
    gates = upper["cgg"] + cc * lower["cgg"] / (cc + lower["cgg"])
    return gm * c2 / (c2 + output), gates + c2 * output / (c2 + output)


def feed_level(elements, corner, folder=str(FOLDER), kit_name=kit.KIT):
    """Voltage of vbs, the top of the MQ over MSB diode stack that the bias cell's feed runs into."""
    from gotsa import operating

    table = TABLE_OF[corner.process]
    msb, mq = elements["MSB"], elements["MQ"]
    lower = operating.diode_vgs(msb, table, msb.current, 0.0, folder, kit_name)["vgs"]
    return lower + operating.diode_vgs(mq, table, mq.current, lower, folder, kit_name)["vgs"]
