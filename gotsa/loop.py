"""Loop gain, phase margin and poles of the CSA from a small-signal model of its every node."""

import math
import numbers
import sys
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

from gotsa import ngspice
from gotsa.netlist import AMPLIFIER, INPUT

# Node "0" is any AC ground: vss, vdd and the fixed bias nets
NODES = ("in", "d1", "a1", "c3", "v2", "m", "out")

# Drain, gate, source and bulk of each device, as the netlists join them
DEVICES = {name: tuple(net if net in NODES else "0" for net in nets)
           for name, nets in {"M1": INPUT, **AMPLIFIER}.items()}

# Whole-device figures of tables.device(). The tables hold no gmb, so M8 and M4 go without it.
FIGURES = ("gm", "gds", "cgg", "cgs", "cgd", "cjd", "cjs")
JUNCTIONS = ("cjd", "cjs")

# Poles of the amplifier with M1's gm set to zero, and the nodes of the Miller loop
POLES = ("pole_v2_hz", "pole_a1_hz", "pole_out_hz")
MILLER = ("v2", "m", "out")

# Frequency grid of the loop gain
LOWEST_HZ = 0.1
HIGHEST_HZ = 1e11
POINTS_PER_DECADE = 50

# Design margin of the sizer, above the specification's 55 deg
LEAST_MARGIN_DEG = 62.0


class LoopError(RuntimeError):
    """A network that the loop model can't take."""


class MarginError(LoopError):
    """A loop without a phase margin: an unstable amplifier, or a gain that does not cross unity once."""


def capacitance(name, value, zero=False):
    if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
            and (value > 0 or zero and value == 0)):
        allowed = "zero or a positive" if zero else "a positive"
        raise LoopError(f"{name} must be {allowed} number of farads, not {value!r}")
    return float(value)


def resistance(name, value, infinite=False):
    if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and value > 0
            and (math.isfinite(value) or infinite and value == math.inf)):
        raise LoopError(f"{name} must be a positive number of ohms, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Network:
    """The devices' figures from tables.device(), keyed M1 to M8, and the passives in F and ohm."""

    devices: dict
    cdet: float
    cm: float
    rm: float
    cf: float
    # Small-signal resistance of Mf, or inf to leave it out
    rf: float
    c1: float
    wiring_out: float = 0.0
    wiring_in: float = 0.0
    # The shaper's virtual ground behind C1, as a conductance and a capacitance to ground; with no
    # conductance C1 goes to ground
    vg_conductance: float = 0.0
    vg_capacitance: float = 0.0

    def __post_init__(self):
        capacitance("Cdet", self.cdet)
        capacitance("Cm", self.cm)
        capacitance("Cf", self.cf)
        capacitance("C1", self.c1)
        capacitance("the wiring at out", self.wiring_out, zero=True)
        capacitance("the wiring at in", self.wiring_in, zero=True)
        capacitance("the virtual ground's capacitance", self.vg_capacitance, zero=True)
        if not (math.isfinite(self.vg_conductance) and self.vg_conductance >= 0):
            raise LoopError(f"the virtual ground's conductance must be zero or positive, not {self.vg_conductance}")
        resistance("Rm", self.rm)
        resistance("Rf", self.rf, infinite=True)
        for name in DEVICES:
            figures(self.devices, name)


def figures(devices, name):
    """The figures of one device, checked."""
    if not hasattr(devices, "get") or devices.get(name) is None:
        raise LoopError(f"no figures for {name}; the loop needs {', '.join(DEVICES)}")
    device = devices[name]
    found = {}
    for figure in FIGURES:
        if figure not in device:
            if figure in JUNCTIONS:
                raise LoopError(f"{name} has no {figure}: the gm/ID tables give no junction capacitances "
                                "(make tables writes cjd and cjs)")
            raise LoopError(f"{name} has no {figure} among its figures")
        value = device[figure]
        if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)):
            raise LoopError(f"{figure} of {name} is {value!r}, not a number")
        if value <= 0:
            raise LoopError(f"{figure} of {name} must be positive, not {value:g}")
        found[figure] = float(value)
    return found


# Nodal matrices

class Stamps:
    """Conductance and capacitance matrices of a set of nodes. Node 0 has no row."""

    def __init__(self, nodes):
        self.index = {node: k for k, node in enumerate(nodes)}
        self.g = np.zeros((len(nodes), len(nodes)))
        self.c = np.zeros((len(nodes), len(nodes)))

    def branch(self, matrix, a, b, value):
        for one, other in ((a, b), (b, a)):
            k, j = self.index.get(one), self.index.get(other)
            if k is None:
                continue
            matrix[k, k] += value
            if j is not None:
                matrix[k, j] -= value

    def conductance(self, a, b, value):
        self.branch(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self.branch(self.c, a, b, value)

    def transconductance(self, drain, source, gate, value):
        """Current gm v(gate, source) from drain to source."""
        for row, sign in ((drain, 1), (source, -1)):
            k = self.index.get(row)
            if k is None:
                continue
            for column, polarity in ((gate, 1), (source, -1)):
                j = self.index.get(column)
                if j is not None:
                    self.g[k, j] += sign * polarity * value


def stamps(network, feedback="out", m1_gm=True):
    """The amplifier's matrices, with Cf and Rf from the node feedback to in."""
    nodes = NODES + (("vg",) if network.vg_conductance > 0 else ()) + (("fb",) if feedback == "fb" else ())
    built = Stamps(nodes)
    for name, (drain, gate, source, bulk) in DEVICES.items():
        device = figures(network.devices, name)
        if name != "M1" or m1_gm:
            built.transconductance(drain, source, gate, device["gm"])
        built.conductance(drain, source, device["gds"])
        built.capacitor(gate, source, device["cgs"])
        built.capacitor(gate, drain, device["cgd"])

        # Gate to bulk takes the rest of cgg. Interpolation can leave it a hair below zero in strong
        # inversion, so it is floored at zero there.
        built.capacitor(gate, bulk, max(device["cgg"] - device["cgs"] - device["cgd"], 0.0))
        built.capacitor(drain, bulk, device["cjd"])
        built.capacitor(source, bulk, device["cjs"])

    # Compensation, feedback, detector and load
    built.capacitor("out", "m", network.cm)
    built.conductance("m", "v2", 1 / network.rm)
    built.capacitor(feedback, "in", network.cf)
    if network.rf != math.inf:
        built.conductance(feedback, "in", 1 / network.rf)
    built.capacitor("in", "0", network.cdet + network.wiring_in)
    built.capacitor("out", "0", network.wiring_out)
    if network.vg_conductance > 0:
        built.capacitor("out", "vg", network.c1)
        built.conductance("vg", "0", network.vg_conductance)
        built.capacitor("vg", "0", network.vg_capacitance)
    else:
        built.capacitor("out", "0", network.c1)
    return built


# Loop gain by Tian's probe

def probe(network):
    """A function of frequency that gives the loop gain at the break between out and fb."""
    built = stamps(network, feedback="fb")
    size = len(built.index) + 1
    out, fb, branch = built.index["out"], built.index["fb"], size - 1

    # Vi from out to fb, with its current as the last unknown
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    g[:-1, :-1], c[:-1, :-1] = built.g, built.c
    g[out, branch] += 1
    g[fb, branch] -= 1
    g[branch, out] += 1
    g[branch, fb] -= 1

    # Vi of 1 V, then Ii of 1 A into out
    drives = np.zeros((size, 2))
    drives[branch, 0] = 1
    drives[out, 1] = 1

    def gain(frequencies):
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        solved = np.linalg.solve(g + s[:, None, None] * c, drives)
        voltage_run, current_run = solved[..., 0], solved[..., 1]
        v1, i1 = voltage_run[:, out], voltage_run[:, branch]
        v2, i2 = current_run[:, out], current_run[:, branch]
        return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

    return gain


# Poles with the loop open

def poles(network):
    """Natural frequencies of the amplifier with M1's gm at zero, in Hz, and the participation of each node
    in each, the product of its left and right eigenvectors, normalized to a sum of one per pole."""
    built = stamps(network, m1_gm=False)
    values, left, right = linalg.eig(built.g, -built.c, left=True, right=True)
    finite = values[np.isfinite(values)]
    scale = np.abs(finite).max()
    unstable = finite[finite.real > 1e-9 * scale]
    if len(unstable):
        raise MarginError(f"the amplifier with the loop open has a pole in the right half-plane at "
                        f"{abs(unstable[0]) / (2 * math.pi):.3g} Hz")

    # One of each complex pair
    found = []
    for k, value in enumerate(values):
        if not np.isfinite(value) or value.imag < -1e-9 * scale:
            continue
        participation = np.abs(left[:, k] * right[:, k])
        found.append((abs(value) / (2 * math.pi), dict(zip(built.index, participation / participation.sum()))))
    return sorted(found, key=lambda each: each[0])


def named_poles(network):
    """The dominant, mirror and output poles.

    The mirror pole is the one of most participation at a1. The Miller loop shares its poles among
    v2, m and out, so none of them is owned by one node. The lowest pole that lies mostly on those
    three nodes is the dominant pole at v2, and of the rest, the one of most participation at out is
    the output pole.
    """
    found = poles(network)
    mirror = max(found, key=lambda each: each[1]["a1"])
    miller = [each for each in found if each is not mirror and sum(each[1][node] for node in MILLER) > 0.5]
    if len(miller) < 2:
        listed = ", ".join(f"{frequency:.3g} Hz" for frequency, _ in found)
        raise LoopError(f"fewer than two poles lie on {', '.join(MILLER)} ({listed}); the Miller loop is missing")
    dominant = miller[0]
    output = max(miller[1:], key=lambda each: each[1]["out"])
    return {"pole_v2_hz": dominant[0], "pole_a1_hz": mirror[0], "pole_out_hz": output[0]}


# Margin

@dataclass(frozen=True)
class Loop:
    """Phase margin in deg, the unity-gain frequency and the named poles in Hz."""

    pm_deg: float
    fc_hz: float
    poles: dict


def analyse(network, lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    """Phase margin, crossing and poles of the loop."""
    named = named_poles(network)
    gain = probe(network)
    frequencies = np.geomspace(lowest, highest, round(math.log10(highest / lowest) * POINTS_PER_DECADE) + 1)
    values = gain(frequencies)
    magnitude = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))
    if abs(phase[0]) >= math.pi / 2:
        raise MarginError(f"the loop gain at {lowest:g} Hz has a phase of {math.degrees(phase[0]):.0f} deg; "
                        "the feedback is not negative there")

    crossings = np.flatnonzero((magnitude[:-1] > 0) != (magnitude[1:] > 0))
    if len(crossings) != 1:
        where = ", ".join(f"{frequencies[k]:.3g} Hz" for k in crossings)
        raise MarginError(f"the loop gain crosses unity {len(crossings)} times between {lowest:g} and {highest:g} Hz"
                        + (f" (near {where})" if where else "") + "; the margin needs exactly one crossing")
    k = int(crossings[0])

    def level(log_frequency):
        return math.log(abs(gain([math.exp(log_frequency)])[0]))

    fc = math.exp(optimize.brentq(level, math.log(frequencies[k]), math.log(frequencies[k + 1]), xtol=1e-10))
    turn = np.angle(gain([fc])[0]) - phase[k]
    angle = phase[k] + (turn + math.pi) % (2 * math.pi) - math.pi
    return Loop(180 + math.degrees(angle), fc, named)


def worst(results):
    """The key, such as (corner, cdet), of the loop with the least phase margin."""
    if not results:
        raise LoopError("no loop results to compare")
    return min(results, key=lambda key: results[key].pm_deg)


def holds(pm_deg, least=LEAST_MARGIN_DEG):
    """Whether a phase margin is enough for the sizer to accept a design."""
    if not (isinstance(pm_deg, numbers.Real) and math.isfinite(pm_deg)):
        raise LoopError(f"a phase margin of {pm_deg!r} deg is not a number")
    return pm_deg >= least


def lines(loop):
    printed = {"pm_deg": loop.pm_deg, "fc_hz": loop.fc_hz} | {name: loop.poles[name] for name in POLES}
    return "".join(f"{name} = {value:.5g}\n" for name, value in printed.items())


def main(args):
    """gotsa loop."""
    from gotsa import sizer

    try:
        cdet = ngspice.spice_number(args.cdet, "F")
    except ValueError as error:
        raise LoopError(str(error)) from None
    capacitance("Cdet", cdet)
    loop = analyse(sizer.corner_network(args.corner, cdet, args.folder, args.kit))
    print(lines(loop), end="")
    if not holds(loop.pm_deg):
        print(f"gotsa loop: the phase margin of {loop.pm_deg:.1f} deg is below the sizer's {LEAST_MARGIN_DEG:g} deg",
              file=sys.stderr)
        return 1
    return 0
