"""Equivalent noise charge of the channel behind a first-order CR-RC shaper."""

import functools
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import integrate, optimize

from gotsa import kit, ngspice, tables
from gotsa.corners import LOCKED
from gotsa.table_format import FOLDER, vgs_top

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Shaper indices of a first-order CR-RC with tau_f far above tau, as in Table 2 of the CSA paper
WHITE_INDEX = math.e**2 / 8
FLICKER_INDEX = math.e**2 / 2

# The noise bench integrates over the same band
BAND_HZ = (1.0, 1e8)

# The PSP gate and bulk resistances add white noise that the tables' sid leaves out. At 2 MHz it
# equals 74 ohm in series with the gate of the plan's M1 and 62 ohm for the optimiser's, about 4%
# of M1's own white noise (tests/test_enc.py).
GATE_NETWORK_OHM = 70.0

TERMS = ("thermal", "flicker", "mirror", "shot", "rf", "shaper", "amplifier", "bias_vbn", "bias_vbc", "bias_vbp",
         "bias_vcasc", "bias_vbs", "gate")

# Lines of csa_bias into the signal path, each with the term of its noise
LINE_TERMS = {"vbn": "bias_vbn", "vbc": "bias_vbc", "vbp": "bias_vbp", "vcasc": "bias_vcasc", "gate": "gate"}

# Tabulated densities are integrated on this grid over the band, in log f
GRID_PER_DECADE = 400

CORNERS = LOCKED

# Where the optimiser may put M1: whole 10 um fingers, and the tables' lengths
FINGER_UM = 10.0
WIDTH_RANGE_UM = (10.0, 2000.0)
LEAST_CURRENT = 1e-6
LENGTH_STEP_UM = 0.05
CURRENT_STEP = 1e-7


class EncError(RuntimeError):
    """An input that the model can't take."""


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def positive(name, value, unit):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise EncError(f"{name} must be a positive number of {unit}, not {value}")
    return float(value)


@dataclass(frozen=True)
class Front:
    """The detector, the feedback network and the peaking time."""

    cdet: float
    cf: float
    tau: float
    ileak: float = 0.0
    rf: float = math.inf
    temp: float = 27.0
    # Wiring and Mf's channel at in, beside Cdet, Cf and M1
    cin_extra: float = 0.0

    def __post_init__(self):
        positive("Cdet", self.cdet, "farads")
        positive("Cf", self.cf, "farads")
        positive("the peaking time", self.tau, "seconds")
        if self.rf != math.inf:
            positive("Rf", self.rf, "ohms")
        if not (math.isfinite(self.ileak) and self.ileak >= 0):
            raise EncError(f"the leakage must be zero or a positive number of amperes, not {self.ileak}")
        if not (math.isfinite(self.cin_extra) and self.cin_extra >= 0):
            raise EncError(f"the extra capacitance at in must be zero or positive, not {self.cin_extra}")
        if not -60 <= self.temp <= 150:
            raise EncError(f"temperature {self.temp} degC is outside -60 to 150 degC")

    @property
    def tau_f(self):
        return self.rf * self.cf

    @property
    def kt(self):
        return BOLTZMANN * (self.temp + 273.15)


@dataclass(frozen=True)
class Shaper:
    """The active CR (C1 into R2 || C2) and the RC (R3, C3) with its load at shout, and the amplifier.

    The amplifier's input noise is white plus flicker of the input and of the pull-down (V^2/Hz at 1 Hz),
    each referred through gm of both. Its class-AB gate takes its DC through gate_ohm behind Cc from the foot
    of a diode stack, and ratio is gm of the pull-down over gm of the input. The stack's lower diode adds its
    noise current (A^2/Hz, flicker at 1 Hz) at the foot, whose conductance is stack_conductance, and so does
    the feed of the stack, a tabulated density. loop_gain is the amplifier's gain in band, which lowers the
    CR's gain; infinite for an ideal amplifier. tau is R2 C2, the front's peaking time unless given.
    """

    c1: float = 1.8e-12
    c2: float = 1.0e-12
    c3: float = 2.0e-12
    cload: float = 0.0
    white: float = 0.0
    flicker: float = 0.0
    flicker_exponent: float = 1.0
    ratio: float = 0.0
    cc: float = 1e-12
    gate_ohm: float = math.inf
    loop_gain: float = math.inf
    pull_down_flicker: float = 0.0
    pull_down_exponent: float = 1.0
    stack_white: float = 0.0
    stack_flicker: float = 0.0
    stack_exponent: float = 1.0
    stack_conductance: float = 0.0
    tau: float = None
    feed: "Spectrum" = None

    def __post_init__(self):
        for name in ("c1", "c2", "c3", "cc"):
            positive(name.upper(), getattr(self, name), "farads")
        for name in ("gate_ohm", "loop_gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and value > 0):
                raise EncError(f"{name} of the shaper must be positive (inf for none), not {value}")
        for name in ("cload", "white", "flicker", "ratio", "pull_down_flicker", "stack_white", "stack_flicker",
                     "stack_conductance"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise EncError(f"{name} of the shaper must be zero or positive, not {value}")
        if self.tau is not None:
            positive("tau of the shaper", self.tau, "seconds")
        if self.feed is not None and not isinstance(self.feed, Spectrum):
            raise EncError(f"the shaper's feed is a tabulated density, not {self.feed!r}")
        if (self.stack_white or self.stack_flicker or self.feed is not None) and not self.stack_conductance:
            raise EncError("the noise at the foot of the shaper's stack needs the stack's conductance")

    @property
    def gain(self):
        """C1/C2, lowered by the amplifier's finite gain against the CR's noise gain 1 + C1/C2."""
        ideal = self.c1 / self.c2
        return ideal / (1 + (1 + ideal) / self.loop_gain)


@dataclass(frozen=True)
class Spectrum:
    """A density tabulated over frequency, read between its points along straight lines in log-log."""

    frequency: tuple
    density: tuple

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        density = np.asarray(self.density, dtype=float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
            raise EncError("a tabulated density needs one density at each of two or more frequencies")
        if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
            raise EncError("the frequencies of a tabulated density must be positive and rising")
        if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise EncError("a tabulated density must be zero or positive everywhere")
        if frequency[0] > BAND_HZ[0] * (1 + 1e-9) or frequency[-1] < BAND_HZ[1] * (1 - 1e-9):
            raise EncError(f"a tabulated density spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band "
                           f"{BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")
        object.__setattr__(self, "frequency", tuple(frequency))
        object.__setattr__(self, "density", tuple(density))

    def at(self, frequency):
        """The density at each frequency; linear in log f along a segment that ends at zero."""
        density = np.asarray(self.density)
        where, grid = np.log(frequency), np.log(self.frequency)
        logs = np.log(np.maximum(density, np.finfo(float).tiny))
        straight = np.exp(np.interp(where, grid, logs))
        index = np.clip(np.searchsorted(grid, where), 1, len(grid) - 1)
        zero_end = (density[index - 1] == 0) | (density[index] == 0)
        return np.where(zero_end, np.interp(where, grid, density), straight)

    def scaled(self, factor):
        """The density times a factor, a number or an array over the table's frequencies."""
        return Spectrum(self.frequency, np.asarray(self.density) * factor)


def band():
    """Frequencies of the band at GRID_PER_DECADE per decade."""
    low, high = np.log10(BAND_HZ)
    return np.logspace(low, high, int(round((high - low) * GRID_PER_DECADE)) + 1)


def band_integral(frequency, values):
    """Integral of values over frequency on the band's grid, taken in log f."""
    return float(integrate.trapezoid(values * frequency, np.log(frequency)))


@dataclass(frozen=True)
class Source:
    """One noise source at the gate of M1 or at in: a density at 1 Hz falling as f^-exponent, or a Spectrum."""

    term: str
    place: str  # "series" (V^2/Hz at M1's gate) or "parallel" (A^2/Hz into in)
    density: object
    exponent: float = 0.0


# Transfers of the CSA with Rf || Cf and of the CR-RC

class Shaping:
    """Peak and noise integrals of the CSA and a CR-RC of time constant tau, with tau_f = Rf Cf."""

    def __init__(self, tau, tau_f):
        self.tau = tau
        self.tau_f = tau_f
        self.a = 0.0 if tau_f == math.inf else 1.0 / tau_f
        self.b = 1.0 / tau

    def response(self, t):
        """Shaper output for a unit charge, times Cf: the impulse response of b s / ((s + a)(s + b)^2)."""
        a, b = self.a, self.b
        t = np.asarray(t, dtype=float)
        if abs(b - a) < 1e-6 * b:
            # tau_f equal to tau: a triple pole
            return b * (t - b * t * t / 2) * np.exp(-b * t)
        first = -a / (b - a) ** 2
        return b * (first * np.exp(-a * t) - first * np.exp(-b * t) + b / (b - a) * t * np.exp(-b * t))

    @functools.cached_property
    def peak(self):
        grid = np.linspace(0, 12 * self.tau, 4801)
        values = self.response(grid)
        best = int(values.argmax())
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        found = optimize.minimize_scalar(lambda t: -float(self.response(t)), bounds=(low, high), method="bounded",
                                         options={"xatol": 1e-6 * self.tau})
        return -found.fun

    def weight(self, name, omega):
        """|transfer|^2 of one kind of source, before the density."""
        a2, b2, w2 = self.a**2, self.b**2, omega**2
        shaper = w2 * b2 / (w2 + b2) ** 2
        if name == "parallel":
            return shaper / (w2 + a2)
        if name == "series_high":
            return shaper * w2 / (w2 + a2)
        if name == "series_low":
            return shaper * a2 / (w2 + a2)
        if name == "rc":
            return b2 / (w2 + b2)
        if name == "crrc":
            return (b2 / (w2 + b2)) ** 2
        raise ValueError(name)

    @functools.lru_cache(maxsize=None)
    def integral(self, name, exponent=0.0):
        """Integral of f^-exponent times the weight over the bench's band, in log f."""

        def integrand(u):
            f = math.exp(u)
            return f ** (1 - exponent) * self.weight(name, 2 * math.pi * f)

        corners = [math.log(c / (2 * math.pi)) for c in (self.a, self.b) if c > 0]
        low, high = (math.log(f) for f in BAND_HZ)
        points = sorted(p for p in corners if low < p < high)
        value, _ = integrate.quad(integrand, low, high, points=points or None, limit=400, epsrel=1e-8, epsabs=0)
        return value


@functools.lru_cache(maxsize=256)
def shaping(tau, tau_f):
    return Shaping(tau, tau_f)


def parallel_index(tau, tau_f):
    """ENC^2 / (S_i tau) of a white parallel source; WHITE_INDEX when tau_f is far above tau."""
    shape = shaping(tau, tau_f)
    return shape.integral("parallel") / shape.peak**2 / tau


def series_index(tau, tau_f, ratio=1.0):
    """ENC^2 tau / (S_e Ctot^2) of a white series source, with ratio = Cf / Ctot."""
    shape = shaping(tau, tau_f)
    return (shape.integral("series_high") + ratio**2 * shape.integral("series_low")) * tau / shape.peak**2


def flicker_index(tau, tau_f, exponent=1.0, ratio=1.0):
    """ENC^2 tau^(1-exponent) / (K Ctot^2) of a series source K f^-exponent; FLICKER_INDEX at exponent 1.

    The factor in tau makes the index independent of tau, as it is for a slope of exactly 1.
    """
    shape = shaping(tau, tau_f)
    return (shape.integral("series_high", exponent) + ratio**2 * shape.integral("series_low", exponent)) \
        / shape.peak**2 * tau ** (1 - exponent)


# ENC of a set of sources

def source_enc2(front, ctot, source):
    """ENC^2 in C^2 of one source."""
    shape = shaping(front.tau, front.tau_f)
    if isinstance(source.density, Spectrum):
        frequency = band()
        omega = 2 * math.pi * frequency
        if source.place == "parallel":
            weight = shape.weight("parallel", omega)
        elif source.place == "series":
            weight = ctot**2 * shape.weight("series_high", omega) + front.cf**2 * shape.weight("series_low", omega)
        else:
            raise EncError(f"a source sits at the gate (series) or at in (parallel), not {source.place}")
        return band_integral(frequency, source.density.at(frequency) * weight) / shape.peak**2
    if source.place == "parallel":
        return source.density * shape.integral("parallel", source.exponent) / shape.peak**2
    if source.place == "series":
        high = shape.integral("series_high", source.exponent)
        low = shape.integral("series_low", source.exponent)
        return source.density * (ctot**2 * high + front.cf**2 * low) / shape.peak**2
    raise EncError(f"a source sits at the gate (series) or at in (parallel), not {source.place}")


def rc_ohm(front, shaper):
    """R3, which sets tau with C3 and the load at shout."""
    return front.tau / (shaper.c3 + shaper.cload)


def shaper_enc2(front, shaper):
    """ENC^2 in C^2 of R2 and R3, with the amplifier ideal and tau = R2 C2 = R3 (C3 + load)."""
    shape = shaping(front.tau, front.tau_f)
    r2 = front.tau / shaper.c2
    r3 = rc_ohm(front, shaper)

    # R2's current noise into the virtual ground, then the RC; R3's voltage noise through the RC
    output = 4 * front.kt * (r2 * shape.integral("crrc") + r3 * shape.integral("rc"))
    signal = shaper.gain * shape.peak / front.cf
    return output / signal**2


def shaper_paths(front, shaper, frequency):
    """|transfer|^2 of the amplifier's input to shout, and of a drain current and of a voltage at the stack's foot
    to the amplifier's input, over their own units.

    The input reaches shout through (1 + s tau (1 + C1/C2)) / (1 + s tau) and then the RC. Below the corner of
    the gate's DC path, 1 / (2 pi R Cc), Cc no longer carries the input to the pull-down's gate, so a drain
    current meets gm of the input alone, (1 + r) times less than gm of both. The foot reaches the pull-down's
    gate through R below 1 / (2 pi R Cc (1 + r)), and the input as r times its voltage.
    """
    tau = shaper.tau or front.tau
    noise_gain = 1 + shaper.c1 / shaper.c2
    w2 = (2 * math.pi * frequency * tau) ** 2
    transfer = (1 + w2 * noise_gain**2) / (1 + w2) ** 2
    if shaper.gate_ohm == math.inf:
        return transfer, np.ones_like(frequency), np.zeros_like(frequency)
    r = shaper.ratio
    x2 = (2 * math.pi * frequency * shaper.gate_ohm * shaper.cc) ** 2
    drain = (1 + r) ** 2 * (1 + x2) / (1 + x2 * (1 + r) ** 2)
    foot = r**2 / (1 + x2 * (1 + r) ** 2)
    return transfer, drain, foot


def shaper_signal(front, shaper):
    """Peak at shout per coulomb at in."""
    return shaper.gain * shaping(front.tau, front.tau_f).peak / front.cf


def amplifier_enc2(front, shaper):
    """ENC^2 in C^2 of the amplifier's own noise: its input and pull-down, its class-AB gate's DC path R, and
    the stack's lower diode and feed at the foot, whose voltage R carries to the pull-down's gate.

    R's 4kT R reaches the input as the foot's voltage does, r^2/(1 + r) kT/Cc in all when its corner lies in band.
    """
    frequency = band()
    transfer, drain, foot = shaper_paths(front, shaper, frequency)
    own = (shaper.white + shaper.flicker / frequency**shaper.flicker_exponent
           + shaper.pull_down_flicker / frequency**shaper.pull_down_exponent)
    gate = 0.0 if shaper.gate_ohm == math.inf else 4 * front.kt * shaper.gate_ohm
    stack = np.zeros_like(frequency)
    if shaper.stack_conductance:
        stack = (shaper.stack_white + shaper.stack_flicker / frequency**shaper.stack_exponent
                 + (shaper.feed.at(frequency) if shaper.feed is not None else 0.0)) / shaper.stack_conductance**2
    output = band_integral(frequency, (own * drain + (gate + stack) * foot) * transfer)
    return output / shaper_signal(front, shaper) ** 2


def feed_enc2(front, shaper, feed):
    """ENC^2 in C^2 of a noise current (a Spectrum in A^2/Hz) into the foot of the shaper's stack."""
    if not shaper.stack_conductance:
        raise EncError("the shaper's feed needs the conductance of its stack")
    frequency = band()
    transfer, _, foot = shaper_paths(front, shaper, frequency)
    output = band_integral(frequency, feed.at(frequency) / shaper.stack_conductance**2 * foot * transfer)
    return output / shaper_signal(front, shaper) ** 2


def front_sources(front):
    """The detector's leakage and Mf, both at in.

    Mf runs in weak inversion and carries the leakage, so its channel noise 2q(IF + IR) is 4kT/Rf
    plus the shot noise of that current.
    """
    sources = [Source("shot", "parallel", 2 * CHARGE * front.ileak)]
    if front.rf != math.inf:
        sources.append(Source("rf", "parallel", 4 * front.kt / front.rf + 2 * CHARGE * front.ileak))
    return sources


def noise(front, ctot, sources, shaper=None, feed=None):
    """ENC of each term in electrons, and the total. feed is the noise current of csa_bias into the shaper's
    stack, a Spectrum in A^2/Hz."""
    squares = dict.fromkeys(TERMS, 0.0)
    for source in sources:
        if source.term not in squares:
            raise EncError(f"no term named {source.term}; the terms are {', '.join(TERMS)}")
        squares[source.term] += source_enc2(front, ctot, source)
    if shaper is not None:
        squares["shaper"] += shaper_enc2(front, shaper)
        squares["amplifier"] += amplifier_enc2(front, shaper)
        if feed is not None:
            squares["bias_vbs"] += feed_enc2(front, shaper, feed)
    elif feed is not None:
        raise EncError("the feed of the shaper's stack needs the shaper")
    result = {name: math.sqrt(value) / CHARGE for name, value in squares.items()}
    result["total"] = math.sqrt(sum(squares.values())) / CHARGE
    return result


# Devices from the gm/ID tables

@dataclass(frozen=True)
class Input:
    """M1: width and length in um, drain current in A."""

    width: float
    length: float
    current: float

    def __post_init__(self):
        positive("W of M1", self.width, "um")
        positive("L of M1", self.length, "um")
        positive("ID of M1", self.current, "amperes")

    @property
    def fingers(self):
        return max(1, round(self.width / FINGER_UM))


@dataclass(frozen=True)
class Mirror:
    """M2 (diode load of M1), M3 (its mirror) and M5 (the load at v2), drawn from 2 um fingers.

    Placeholders until the sizer of step 3 sets them. They are given at M1's current of reference and
    scale with M1's current: M2 is the plan's 10/10 um at 16 uA in five fingers, M3 one such finger
    with 1 V left for the cascode, and M5 two fingers, long and in strong inversion.
    """

    finger_width: float = 2.0
    reference: float = 16e-6
    m2_fingers: int = 5
    m3_fingers: int = 1
    m2_length: float = 10.0
    m3_vds: float = 1.0
    m5_fingers: int = 2
    m5_length: float = 10.0
    m5_vds: float = 0.7
    # gm/ID of M1's cascode M8, or 0 where M1's drain sits on the diode
    cascode_gm_id: float = 0.0
    # M5's current over that of its diode master in the bias cell, whose noise reaches M5's gate
    # unfiltered; 0 leaves it out
    m5_master_ratio: float = 0.0
    # M4, the cascode on M3, and M8's length, which carry the noise of vcasc and vbc
    m4_fingers: int = 2
    m4_length: float = 1.0
    cascode_length: float = 1.0
    # gm of M6 over gm of M7, and Cm, which carry the noise of vbp at out; 0 where stage 3 is not sized
    output_ratio: float = 0.0
    cm: float = 0.0

    def width(self, fingers):
        """Width in um per ampere of M1's current."""
        return fingers * self.finger_width / self.reference


@functools.lru_cache(maxsize=None)
def table(device, corner, finger_width=FINGER_UM, folder=str(FOLDER), kit_name=kit.KIT):
    return tables.load(device, corner, finger_width, folder, kit_name)


@dataclass(frozen=True)
class Stage:
    """What the tables give for the input stage at one corner, per ampere of M1's current."""

    corner: kit.Corner
    vds1: float
    vsg2: float
    # Current noise of M2 at M1's drain, and of M3 and M5 at v2: thermal, and flicker at 1 Hz with its exponent
    m2_thermal: float
    m2_flicker: tuple
    output_thermal: float
    output_flicker: tuple
    # Small-signal figures of M2 and M3, and M3's current
    gm2: float
    gds2: float
    gm3: float
    m3_current: float
    # gm and gds of M5, gds of M3 and gm of M4, for the bias lines
    gm5: float = 0.0
    gds5: float = 0.0
    gds3: float = 0.0
    gm4: float = 0.0

    def gain(self, gds1):
        """gm3 over the conductance at M1's drain, where M1's own gds (per ampere) loads the diode."""
        return self.gm3 / (self.gm2 + self.gds2 + gds1)


@functools.lru_cache(maxsize=None)
def stage(corner_name, mirror=Mirror(), folder=str(FOLDER), kit_name=kit.KIT):
    corner = kit.corner(corner_name)
    pmos = table("sg13_hv_pmos", corner_name, mirror.finger_width, folder, kit_name)
    nmos = table("sg13_hv_nmos", corner_name, mirror.finger_width, folder, kit_name)

    # M2 is a diode, so VDS = VGS; a few passes settle it
    m2_width = mirror.width(mirror.m2_fingers)
    vsg2 = 1.0
    for _ in range(6):
        m2 = tables.lookup(pmos, mirror.m2_length, vsg2, 0.0, id_per_um=1.0 / m2_width)
        vsg2 = m2["vgs"]
    m3 = tables.lookup(pmos, mirror.m2_length, mirror.m3_vds, 0.0, vgs=vsg2)

    # Per ampere of ID. M3 sits at a lower VDS than M2, so its current and gm come from its own
    # point. M5 carries M3's current.
    m3_width = mirror.width(mirror.m3_fingers)
    m3_current = m3["id_per_um"] * m3_width
    m5_width = mirror.width(mirror.m5_fingers)
    m5 = tables.lookup(nmos, mirror.m5_length, mirror.m5_vds, 0.0, id_per_um=m3_current / m5_width)
    m4_width = mirror.width(mirror.m4_fingers)
    m4 = tables.lookup(pmos, mirror.m4_length, corner.vdd - mirror.m3_vds - mirror.m5_vds, 0.0,
                       id_per_um=m3_current / m4_width)
    pmos_slope, nmos_slope = (kit.flicker_exponent(device, kit_name) for device in ("sg13_hv_pmos", "sg13_hv_nmos"))

    # A master at 1/ratio of M5's current has ratio times less gm and about ratio times less noise
    # current, so M5 copies its noise back as ratio times its own
    master = 1 + mirror.m5_master_ratio
    return Stage(
        corner,
        corner.vdd - vsg2,
        vsg2,
        m2["sid_per_um"] * m2_width,
        ((m2["sfl_per_um"] * m2_width, pmos_slope),),
        m3["sid_per_um"] * m3_width + master * m5["sid_per_um"] * m5_width,
        ((m3["sfl_per_um"] * m3_width, pmos_slope), (master * m5["sfl_per_um"] * m5_width, nmos_slope)),
        m2["gm_id"],
        m2["gds_id"],
        m3["gm_id"] * m3_current,
        m3_current,
        m5["gm_id"] * m3_current,
        m5["gds_id"] * m3_current,
        m3["gds_id"] * m3_current,
        m4["gm_id"] * m3_current,
    )


def mirror_noise(first, gds1):
    """Current noise of the mirror at M1's drain per ampere of ID: thermal, and flicker as (density at 1 Hz,
    exponent). M3 and M5 are referred back from v2 through the mirror's gain."""
    gain = first.gain(gds1)
    thermal = first.m2_thermal + first.output_thermal / gain**2
    flicker = first.m2_flicker + tuple((density / gain**2, slope) for density, slope in first.output_flicker)
    return thermal, flicker


@dataclass
class Result:
    """The model at one corner."""

    corner: str
    front: Front
    m1: Input
    point: dict
    gm1: float
    cgg1: float
    ctot: float
    vds1: float
    terms: dict = field(default_factory=dict)
    # Mirror noise at M1's drain, A^2/Hz: thermal, and flicker as (density at 1 Hz, exponent)
    mirror_thermal: float = 0.0
    mirror_flicker: tuple = ()

    @property
    def total(self):
        return self.terms["total"]


def m1_point(m1, corner_name, vds1, folder=str(FOLDER), kit_name=kit.KIT):
    nmos = table("sg13_hv_nmos", corner_name, FINGER_UM, folder, kit_name)
    return tables.lookup(nmos, m1.length, vds1, 0.0, id_per_um=m1.current / m1.width)


def cascoded_point(m1, corner_name, folder=str(FOLDER), kit_name=kit.KIT):
    """M1 under its cascode, whose gate bias puts M1's drain at M1's own VGS."""
    vds1 = 0.6
    for _ in range(8):
        point = m1_point(m1, corner_name, vds1, folder, kit_name)
        if abs(point["vgs"] - vds1) < 1e-6:
            break
        vds1 = point["vgs"]
    return point, vds1


@dataclass(frozen=True)
class Lines:
    """Noise of csa_bias at one corner: the density of each line of LINE_TERMS at its slaves (V^2/Hz, the gate
    line taken against in), and the noise current of the shaper's feed into its stack (A^2/Hz), that of the feed's
    own devices apart. in_capacitance lies between the gate line and in; mf is Mf as drawn."""

    voltage: dict
    feed: Spectrum
    feed_own: Spectrum
    in_capacitance: float
    mf: object

    def __post_init__(self):
        missing = sorted(set(LINE_TERMS) - set(self.voltage))
        if missing:
            raise EncError(f"the bias noise has no density of {', '.join(missing)}")
        for name, value in [*self.voltage.items(), ("feed", self.feed), ("feed_own", self.feed_own)]:
            if not isinstance(value, Spectrum):
                raise EncError(f"the bias noise of {name} is not a tabulated density")
        if not (math.isfinite(self.in_capacitance) and self.in_capacitance >= 0):
            raise EncError(f"the capacitance of the gate line to in is {self.in_capacitance}")


def slope_factor(table, length, vds, vsb, temp):
    """n of a device, from its greatest gm/ID in weak inversion below its threshold."""
    vth = tables.lookup(table, length, vds, vsb, vgs=vgs_top(vds, vsb) / 2)["vth"]
    gates = [vth - 0.05 * k for k in range(1, 7) if vth - 0.05 * k > 0]
    if not gates:
        raise EncError(f"the tables hold no weak inversion below VT = {vth:g} V at L = {length:g} um")
    best = max(tables.lookup(table, length, vds, vsb, vgs=gate)["gm_id"] for gate in gates)
    return 1 / (best * thermal_voltage(temp))


def line_sources(front, m1, corner_name, mirror, first, point, gds1, ctot, lines, folder, kit_name):
    """The noise of csa_bias's lines at M1's gate (series) and at in (parallel)."""
    corner = kit.corner(corner_name)
    current = m1.current
    gm1 = point["gm_id"] * current
    gain = first.gain(gds1)
    sources = []

    # vbn moves M5's current by gm5, which the mirror refers back as it does M5's own noise
    gm5 = first.gm5 * current
    sources.append(Source("bias_vbn", "series", lines.voltage["vbn"].scaled((gm5 / (gain * gm1)) ** 2)))

    # M4's bulk sits on its source, so it passes gm4 gds3 / (gm4 + gds3) of its gate's voltage into v2
    gm4, gds3 = first.gm4 * current, first.gds3 * current
    into_v2 = gm4 * gds3 / (gm4 + gds3)
    sources.append(Source("bias_vcasc", "series", lines.voltage["vcasc"].scaled((into_v2 / (gain * gm1)) ** 2)))

    # M8 follows vbc onto M1's drain by 1/n, which moves M1's current by gds1 and puts a charge Cgd1 on in
    if mirror.cascode_gm_id:
        nmos = table("sg13_hv_nmos", corner_name, FINGER_UM, folder, kit_name)
        follower = 1 / slope_factor(nmos, mirror.cascode_length, corner.vdd - first.vsg2 - point["vgs"],
                                    point["vgs"], corner.temp)
        cgd1 = point["cgd_per_um"] * m1.width + point["cgd_device"]
        factor = (follower * (point["gds_id"] * current / gm1 + cgd1 / ctot)) ** 2
        sources.append(Source("bias_vbc", "series", lines.voltage["vbc"].scaled(factor)))

    # M6's current at out meets the forward transconductance gm1 gain gm7 / (gds5 + s Cm)
    spectrum = lines.voltage["vbp"]
    if not (mirror.output_ratio > 0 and mirror.cm > 0):
        raise EncError("the noise of vbp needs gm6/gm7 and Cm of the mirror model")
    omega = 2 * math.pi * np.asarray(spectrum.frequency)
    output = mirror.output_ratio * np.abs(first.gds5 * current + 1j * omega * mirror.cm) / (gain * gm1)
    sources.append(Source("bias_vbp", "series", spectrum.scaled(output**2)))

    # The gate line drives a current into in through Mf, whose gm at the leakage is ID/(n UT) in weak
    # inversion, and through its capacitance to in
    spectrum = lines.voltage["gate"]
    gm_f = 0.0
    if front.ileak:
        mf = lines.mf
        feedback = table("sg13_hv_nmos", corner_name, mf.finger_width, folder, kit_name)
        gm_f = front.ileak * tables.lookup(feedback, mf.length, 0.3, point["vgs"],
                                           id_per_um=front.ileak / mf.width)["gm_id"]
    omega = 2 * math.pi * np.asarray(spectrum.frequency)
    sources.append(Source("gate", "parallel", spectrum.scaled(gm_f**2 + (omega * lines.in_capacitance) ** 2)))
    return sources


def evaluate(front, m1, corner_name, mirror=Mirror(), shaper=Shaper(), folder=str(FOLDER), kit_name=kit.KIT,
             lines=None):
    """Every ENC term at one corner, with M1 and the mirror from the tables, and the noise of csa_bias's lines
    (Lines) where given; without them their terms are zero."""
    corner = kit.corner(corner_name)
    front = replace(front, temp=corner.temp)
    first = stage(corner_name, mirror, folder, kit_name)
    if mirror.cascode_gm_id:
        point, vds1 = cascoded_point(m1, corner_name, folder, kit_name)
        gds1 = 0.0
        miller = point["gm_id"] / mirror.cascode_gm_id
    else:
        point, vds1 = m1_point(m1, corner_name, first.vds1, folder, kit_name), first.vds1
        gds1 = point["gds_id"]
        miller = 0.0

    # The kit's model adds a part of the gate capacitance once per device, not per finger. Under the
    # cascode, Cgd of M1 sees the gain gm1/gm8 to its drain.
    gm1 = point["gm_id"] * m1.current
    cgg1 = point["cgg_per_um"] * m1.width + point["cgg_device"]
    cgd1 = point["cgd_per_um"] * m1.width + point["cgd_device"]
    ctot = front.cdet + front.cf + cgg1 + miller * cgd1 + front.cin_extra
    exponent = kit.flicker_exponent("sg13_hv_nmos", kit_name)
    thermal, flicker = mirror_noise(first, gds1)
    thermal, flicker = thermal * m1.current, tuple((density * m1.current, slope) for density, slope in flicker)
    sources = [
        Source("thermal", "series", point["sid_per_um"] * m1.width / gm1**2 + 4 * front.kt * GATE_NETWORK_OHM),
        Source("flicker", "series", point["sfl_per_um"] * m1.width / gm1**2, exponent),
        Source("mirror", "series", thermal / gm1**2),
    ]
    sources += [Source("mirror", "series", density / gm1**2, slope) for density, slope in flicker]
    sources += front_sources(front)
    feed = None
    if lines is not None:
        sources += line_sources(front, m1, corner_name, mirror, first, point, gds1, ctot, lines, folder, kit_name)
        if shaper is None:
            raise EncError("the noise of csa_bias's feed needs the shaper")
        shaper = replace(shaper, feed=lines.feed_own)
        feed = lines.feed
    terms = noise(front, ctot, sources, shaper, feed)
    return Result(corner_name, front, m1, point, gm1, cgg1, ctot, vds1, terms, thermal, flicker)


# The Rf window

def enc_limit(limits=kit.LIMITS):
    """The specification's ENC limit in electrons."""
    try:
        return kit.spec_max("enc", "e-", limits)
    except kit.KitError as error:
        raise EncError(str(error)) from None


def rf_max(ileak, cold="ff_cold"):
    """Largest Rf that leaves Isat at four times the leakage at the cold corner.

    Rf is the small-signal resistance of Mf carrying the leakage, UT / (Isat - Ileak), so Isat of
    4 Ileak allows Rf up to UT / (3 Ileak). Rf follows the rppd, not temperature.
    """
    if ileak == 0:
        return math.inf
    return thermal_voltage(kit.corner(cold).temp) / (3 * ileak)


def rf_min(front, m1, corner_name, limit, mirror=Mirror(), shaper=Shaper(), folder=str(FOLDER), kit_name=kit.KIT):
    """Least Rf that keeps the total ENC at the corner within limit; inf if none does."""

    def excess(log_rf):
        trial = replace(front, rf=math.exp(log_rf))
        return evaluate(trial, m1, corner_name, mirror, shaper, folder, kit_name).total - limit

    low, high = math.log(1e4), math.log(1e13)
    if excess(high) > 0:
        return math.inf
    if excess(low) <= 0:
        return math.exp(low)
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-6))


# Optimiser for M1

@dataclass
class Choice:
    m1: Input
    results: dict
    worst: str


def cox(corner_name, folder=str(FOLDER), kit_name=kit.KIT):
    """Gate capacitance per area in F/um^2, from Cgg of the longest NMOS in strong inversion at low VDS."""
    nmos = table("sg13_hv_nmos", corner_name, FINGER_UM, folder, kit_name)
    length = float(nmos.lengths[-1])
    vds = float(nmos.vds[0])
    return tables.lookup(nmos, length, vds, 0.0, vgs=vgs_top(vds, 0.0))["cgg_per_um"] / length


def square_law_width(front, length, corner_name="tt", folder=str(FOLDER), kit_name=kit.KIT):
    """The square-law optimum of the thermal term, W = (Cdet + Cf) / (3 Cox L), in um."""
    return (front.cdet + front.cf) / (3 * cox(corner_name, folder, kit_name) * length)


def optimise(front, current, corners=CORNERS, mirror=Mirror(), shaper=Shaper(), folder=str(FOLDER),
             kit_name=kit.KIT):
    """W, L and ID of M1 that give the least ENC at the worst corner, within the tables' span."""
    current = positive("the current budget", current, "amperes")
    if current < LEAST_CURRENT:
        raise EncError(f"the current budget {current:g} A is below the optimiser's least {LEAST_CURRENT:g} A")
    # Every table the search reads, loaded first, so that a missing or garbled one is named rather than taken
    # for a bias outside the tables' span
    for name in corners:
        table("sg13_hv_nmos", name, FINGER_UM, folder, kit_name)
        for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
            table(device, name, mirror.finger_width, folder, kit_name)
    nmos = table("sg13_hv_nmos", corners[0], FINGER_UM, folder, kit_name)
    lengths = (float(nmos.lengths[0]), float(nmos.lengths[-1]))
    bounds = [tuple(math.log(v) for v in WIDTH_RANGE_UM), tuple(math.log(v) for v in lengths),
              (math.log(LEAST_CURRENT), math.log(current))]

    def worst(x):
        m1 = Input(*(math.exp(v) for v in x))
        try:
            return max(evaluate(front, m1, name, mirror, shaper, folder, kit_name).total for name in corners)
        except tables.TableError:
            return math.inf

    # A coarse grid first, then a local search from its best point
    starts = [(math.log(width), math.log(length), math.log(drain))
              for width in np.geomspace(*WIDTH_RANGE_UM, 9)
              for length in nmos.lengths
              for drain in (current, current / 2)]
    best = min(starts, key=worst)
    if worst(best) == math.inf:
        raise EncError("no M1 within the tables' span carries the current budget")
    found = optimize.minimize(worst, best, method="Nelder-Mead", bounds=bounds,
                              options={"xatol": 1e-3, "fatol": 1e-3, "maxfev": 600})
    x = found.x if found.fun <= worst(best) else best

    # Whole fingers, a 50 nm grid in L and 0.1 uA steps within the budget
    width, length, drain = (math.exp(v) for v in x)
    fingers = min(max(round(width / FINGER_UM), 1), round(WIDTH_RANGE_UM[1] / FINGER_UM))
    length = min(max(round(length / LENGTH_STEP_UM) * LENGTH_STEP_UM, lengths[0]), lengths[1])
    drain = max(math.floor(drain / CURRENT_STEP + 1e-9) * CURRENT_STEP, LEAST_CURRENT)
    m1 = Input(fingers * FINGER_UM, round(length, 6), drain)
    results = {name: evaluate(front, m1, name, mirror, shaper, folder, kit_name) for name in corners}
    worst_corner = max(results, key=lambda name: results[name].total)
    return Choice(m1, results, worst_corner)


# The command

def parse_value(text, unit):
    """A SPICE-style number such as 1p, 50meg, 16u or 200fF."""
    try:
        return ngspice.spice_number(text, unit)
    except ValueError as error:
        raise EncError(str(error)) from None


def corner_for(args):
    """The corner given by --corner, or the one whose temperature is --temp."""
    if args.corner:
        chosen = kit.corner(args.corner)
        if args.temp is not None and args.temp != chosen.temp:
            raise EncError(f"--temp {args.temp:g} disagrees with corner {chosen.name} at {chosen.temp:g} degC")
        return chosen
    if args.temp is None:
        return kit.corner("tt")
    for each in kit.corners():
        if each.temp == args.temp and each.name in CORNERS:
            return each
    known = ", ".join(f"{c.name} {c.temp:g} degC" for c in kit.corners())
    raise EncError(f"the tables exist at {known}, not at {args.temp:g} degC")


def main(args):
    """gotsa enc."""
    corner = corner_for(args)
    front = Front(
        cdet=parse_value(args.cdet, "F"),
        cf=parse_value(args.cf, "F"),
        tau=parse_value(args.tp, "s"),
        ileak=parse_value(args.ileak, "A"),
        rf=math.inf if args.rf is None else parse_value(args.rf, "ohm"),
        temp=corner.temp,
        cin_extra=parse_value(args.cin_extra, "F"),
    )
    shaper = Shaper(*(parse_value(value, "F") for value in (args.c1, args.c2, args.c3, args.cload)))
    folder = args.folder

    given = [args.w, args.l, args.id]
    if any(value is not None for value in given):
        if None in given:
            raise EncError("give all of --w, --l and --id, or none and let the optimiser choose")
        width, length = (round(parse_value(text, "m") * 1e6, 6) for text in (args.w, args.l))
        m1 = Input(width, length, parse_value(args.id, "A"))
    else:
        m1 = optimise(front, parse_value(args.current, "A"), shaper=shaper, folder=folder, kit_name=args.kit).m1

    result = evaluate(front, m1, corner.name, shaper=shaper, folder=folder, kit_name=args.kit)
    limit = enc_limit()
    low = rf_min(front, m1, corner.name, limit, shaper=shaper, folder=folder, kit_name=args.kit)
    lines = {
        "temp_c": corner.temp,
        "m1_w_um": m1.width,
        "m1_l_um": m1.length,
        "m1_id_a": m1.current,
        "m1_fingers": m1.fingers,
        "m1_vds_v": result.vds1,
        "gm1_s": result.gm1,
        "gm_id1": result.point["gm_id"],
        "cgg1_f": result.cgg1,
        "square_law_w_um": square_law_width(front, m1.length, corner.name, folder, args.kit),
        "ctot_f": result.ctot,
        "tau_f_s": front.tau_f,
        "gain_mv_fc": 1e-12 / front.cf,
    }
    lines.update({f"enc_{name}_e": result.terms[name] for name in TERMS + ("total",)})
    lines.update({"rf_min_ohm": low, "rf_max_ohm": rf_max(front.ileak)})
    for name, value in lines.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    if low > lines["rf_max_ohm"]:
        print(f"gotsa enc: no Rf keeps ENC within {limit:g} e- and Isat at four times the leakage at ff_cold",
              file=sys.stderr)
        return 1
    return 0
