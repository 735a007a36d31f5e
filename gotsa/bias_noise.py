"""Noise of csa_bias on its lines into the signal path, from a .noise of the cell alone."""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from gotsa import bias, enc, kit, ngspice, noise_groups
from gotsa.table_format import FOLDER

# Each line and what ngspice takes as its output. The shaper's feed is read at the foot of the stand-in
# stack (nb), where the lower diode turns its current into a voltage.
LINES = {"vbn": "v(vbn)", "vbc": "v(vbc)", "vbp": "v(vbp)", "vcasc": "v(vcasc)", "gate": "v(gate, in)",
         "feed": "v(nb)"}

# Output densities from 1 Hz to 100 MHz, 20 points a decade
SWEEP = "dec 20 1 100meg"
POINTS = 161

# Sources inside the cell and Mr, as the channel's noise bench names them
OWN = {"n.xbias.": "n.xdut.xbias.", "n.xmr.": "n.xdut.xfeedback.xmr."}

# The feed's own devices, which the bench groups with the shaper's amplifier
FEED_GROUP = "shaper_amplifier"

# Between the gate line and in: Mf's gate over its source, and the whole gate of the follower on in, whose
# source and well are the gate line
FIGURES = {
    "in_capacitance": f"@n.{bias.CELL}.xmfp.nsg13_hv_pmos[cgg] - @n.{bias.CELL}.xmfp.nsg13_hv_pmos[cgd]"
                      " + @n.xmf.nsg13_hv_nmos[cgs]",
    "foot_conductance": "@n.xmsb.nsg13_hv_nmos[gm] + @n.xmsb.nsg13_hv_nmos[gds]",
}

# The sources of a line must add up to ngspice's own density within this at every frequency
CLOSURE = 1e-3


class BiasNoiseError(RuntimeError):
    """A spectrum that is missing, garbled or doesn't add up."""


def spectrum_file(line):
    return f"spectrum_{line}.raw"


def deck(cell, case, mf=None):
    """The cell on its slaves at a corner: an .op for the figures, then one .noise per line."""
    probes = sorted({name for text in FIGURES.values() for name in bias.PROBE.findall(text)})
    lines = [bias.bench(cell, case, mf=mf), ".control", "option numdgt=8", "save all " + " ".join(probes), "op"]
    for name, text in FIGURES.items():
        lines += [f"let {name} = {text}", f'echo "{name} = $&{name}"']

    # Vdd only names the input of .noise; the output's own density does not depend on it
    lines += ["alter @vdd[acmag] = 1", "set filetype=binary"]
    for number, (line, output) in enumerate(LINES.items()):
        lines += [f"noise {output} vdd {SWEEP} 1", f"setplot noise{2 * number + 1}", f"write {spectrum_file(line)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_raw(path):
    """Names and values (points by variables) of a binary rawfile of ngspice."""
    path = Path(path)
    if not path.is_file():
        raise BiasNoiseError(f"{path} is missing")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise BiasNoiseError(f"{path} is not a binary rawfile")
    text = head.decode(errors="replace")
    counts = [re.search(rf"^No\. {word}: (\d+)$", text, re.M) for word in ("Variables", "Points")]
    if None in counts or "\nVariables:\n" not in text:
        raise BiasNoiseError(f"{path}: can't read the rawfile's header")
    variables, points = (int(found.group(1)) for found in counts)
    names = []
    for row in text.split("\nVariables:\n", 1)[1].splitlines():
        fields = row.split("\t")
        if len(fields) < 4 or fields[0] != "" or fields[1] != str(len(names)):
            raise BiasNoiseError(f"{path}: can't read the variable line {row!r}")
        names.append(fields[2])
    if len(names) != variables:
        raise BiasNoiseError(f"{path} names {len(names)} variables, not the {variables} of its header")
    if len(body) != 8 * variables * points:
        raise BiasNoiseError(f"{path} holds {len(body)} bytes of data, not {variables} by {points} numbers")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise BiasNoiseError(f"{path} holds a value that is not a finite number")
    return names, values


def source_group(name):
    """The noise group of a source of the cell or Mr, or None for one outside them (the slaves, the stand-ins)."""
    for prefix, channel in OWN.items():
        if name.startswith(prefix):
            return noise_groups.group_of(channel + name[len(prefix):])
    return None


def densities(path):
    """Frequency, the cell's density (V^2/Hz) of each noise group, and ngspice's total, of one line."""
    names, values = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise BiasNoiseError(f"{path} holds no frequency or no onoise_spectrum")
    frequency = values[:, 0]
    if len(frequency) != POINTS or not (math.isclose(frequency[0], enc.BAND_HZ[0], rel_tol=1e-6)
                                        and math.isclose(frequency[-1], enc.BAND_HZ[1], rel_tol=1e-6)):
        raise BiasNoiseError(f"{path} spans {frequency[0]:g} to {frequency[-1]:g} Hz in {len(frequency)} points, "
                             f"not {SWEEP}")

    # A name that starts another, followed by '_', is a device's sum, as in noise_groups.parse
    sources = [name.removeprefix("onoise_") for name in names if name.startswith("onoise_")
               and name != "onoise_spectrum"]
    sums = {name for name in sources if any(other.startswith(name + "_") for other in sources)}
    groups, every = {}, np.zeros(len(frequency))
    for column, name in enumerate(names):
        source = name.removeprefix("onoise_")
        if not name.startswith("onoise_") or name == "onoise_spectrum" or source in sums:
            continue
        power = values[:, column] ** 2
        every += power
        group = source_group(source)
        if group is not None:
            groups[group] = groups.get(group, 0.0) + power
    if not groups:
        raise BiasNoiseError(f"{path} holds no source of csa_bias")
    total = values[:, names.index("onoise_spectrum")] ** 2
    if np.any(np.abs(every - total) > CLOSURE * total):
        raise BiasNoiseError(f"{path}: the sources do not add up to ngspice's density")
    return frequency, groups, total


def read(folder, mf):
    """enc.Lines of a finished run in folder, with Mf as the deck drew it."""
    folder = Path(folder)
    log = folder / "ngspice.log"
    if not log.is_file():
        raise BiasNoiseError(f"{log} is missing")
    figures = {}
    for name, value in ngspice.FIGURE.findall(log.read_text()):
        try:
            figures[name] = float(value)
        except ValueError:
            raise BiasNoiseError(f"{log}: {name} = {value} is not a number") from None
    for name in FIGURES:
        if not (name in figures and math.isfinite(figures[name]) and figures[name] > 0):
            raise BiasNoiseError(f"{log} gives no positive {name}")

    voltage = {}
    for line in LINES:
        frequency, groups, _ = densities(folder / spectrum_file(line))
        if line != "feed":
            voltage[line] = enc.Spectrum(frequency, sum(groups.values()))
            continue

        # The lower diode of the stand-in turns the feed's current into the voltage at its foot
        current = figures["foot_conductance"] ** 2
        own = groups.get(FEED_GROUP)
        if own is None:
            raise BiasNoiseError(f"{folder / spectrum_file(line)} holds no source of the feed's own devices")
        rest = sum(value for group, value in groups.items() if group != FEED_GROUP)
        feed, feed_own = enc.Spectrum(frequency, rest * current), enc.Spectrum(frequency, own * current)
    return enc.Lines(voltage, feed, feed_own, figures["in_capacitance"], mf)


def run(cell, case, folder, kit_name=kit.KIT, mf=None):
    """enc.Lines of the cell at a corner (a name or a kit.Corner), run in folder."""
    case = case if isinstance(case, kit.Corner) else kit.corner(case)
    mf = mf or bias.feedback_device()
    ngspice.run(deck(cell, case, mf), folder, kit_name=kit_name)
    return read(folder, mf)


def cell(needs, devices, folder=FOLDER, kit_name=kit.KIT, predicted=None):
    """bias.Bias of a sized cell's devices, with the tables' figures of its own devices (bias.predict unless
    given)."""
    needs = replace(needs, follower_fingers=devices["MFP"].fingers)
    predicted = predicted or bias.predict(needs, devices, folder, kit_name)
    return bias.Bias(needs, bias.plan_of(devices), devices, dict(predicted["tt"]), predicted)


def corners(sized, folder, names=enc.CORNERS, kit_name=kit.KIT, mf=None):
    """enc.Lines at each corner, each run in folder/CORNER, one ngspice run per core."""
    mf = mf or bias.feedback_device()

    def task(name):
        return lambda: run(sized, name, Path(folder) / name, kit_name, mf)

    return dict(zip(names, ngspice.run_all([task(name) for name in names])))
