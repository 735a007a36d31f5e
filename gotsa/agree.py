"""The model's predictions held against the figures of the last sign-off run, each kind of figure within its bound."""

import csv
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from fnmatch import fnmatchcase
from pathlib import Path

from gotsa.enc import CORNERS, TERMS

# Measured over predicted may lie within 1/bound to bound: ENC within 10%, the noise groups within 15% and
# gm1 and the phase margins within 30%
BOUND = 1.3
ENC_BOUND = 1.1
GROUP_BOUND = 1.15

# Samples are held against the prediction of the first corner
NOMINAL = CORNERS[0]

# Figures of values.csv at every corner and in every sample, beside gm1 of the noise runs
SPEC_FIGURES = ("enc", "pm_0.2p", "pm_2p")
FIGURES = ("gm1",) + SPEC_FIGURES

# Noise groups of post.log at the corners, each with the model's terms whose root sum it is held against.
# rest holds what no term models (M4, M6 to M8, Rm and the like), so it is printed by the post script and
# neither read nor judged here.
GROUPS = {
    "enc_m1": ("thermal", "flicker"),
    "enc_mirror": ("mirror",),
    "enc_mf": ("rf",),
    "enc_detector": ("shot",),
    "enc_shaper_resistors": ("shaper",),
    "enc_shaper_amplifier": ("amplifier",),
    "enc_gate": ("gate",),
    "enc_bias": ("bias_vbn", "bias_vbc", "bias_vbp", "bias_vcasc", "bias_vbs"),
}
UNJUDGED = ("enc_rest",)

# Corners of csa.toml that the model does not predict, since the tables hold each process at its locked
# corner's temperature only
UNMODELLED = {"ss_bcs": "ss at 27 C with the passives at bcs"}

# values.csv
HEADER = ["row", "where", "value", "unit", "netlist"]
ROWS = {"enc": "enc", "enc_mismatch": "enc", "phase_margin": "pm", "phase_margin_mismatch": "pm"}
WHERE = re.compile(r"(\w+)((?: [\w.]+=\S+)*)(?: sample (\d+))?")

# The noise bench's run of a point, as signoff names its folder
RUN = "{corner}_cdet_1p_ileak_100p"

PREFIX = "gotsa:agree:"


class AgreeError(RuntimeError):
    """A prediction or a measured figure that is missing or can't be read."""


@dataclass(frozen=True)
class Figure:
    point: str
    name: str
    netlist: str
    predicted: float
    measured: float
    # The pending row that lists the miss
    known: str = ""

    @property
    def ratio(self):
        return self.measured / self.predicted if self.predicted else math.inf

    @property
    def spread(self):
        """max(r, 1/r); a ratio of zero or below is infinitely far."""
        return max(self.ratio, 1 / self.ratio) if self.ratio > 0 else math.inf

    @property
    def bound(self):
        return ENC_BOUND if self.name == "enc" else GROUP_BOUND if self.name in GROUPS else BOUND

    @property
    def within(self):
        return 1 / self.bound <= self.ratio <= self.bound

    @property
    def label(self):
        return f"{self.point} {self.name}" + ("" if self.netlist == "schematic" else f" ({self.netlist})")

    def __str__(self):
        form = ".3e" if self.name == "gm1" else ".2f" if self.name.startswith("pm_") else ".1f"
        verdict = (f"within {self.bound - 1:.0%}" if self.within else f"known miss ({self.known})" if self.known
                   else "miss")
        return (f"{self.label}: predicted {self.predicted:{form}}, measured {self.measured:{form}}, "
                f"ratio {self.ratio:.3f}, {verdict}")


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise AgreeError(f"can't read the {what} {path}: {error.strerror}") from None


def finite(text):
    """The number in text, or None when it is not one finite number."""
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


# The model

def number(table, path, *keys):
    """The finite number at keys of predicted.json."""
    value = table
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise AgreeError(f"{path} has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreeError(f"{path}: {'.'.join(keys)} is {value!r}, not a finite number")
    return float(value)


def predictions(path):
    """The model's figures at each corner, by name."""
    try:
        table = json.loads(read(path, "predictions"))
    except ValueError as error:
        raise AgreeError(f"{path} is not JSON: {error}") from None
    found = {}
    for corner in CORNERS:
        terms = {term: number(table, path, "corners", corner, "enc_e", term) for term in TERMS}
        found[corner] = {"gm1": number(table, path, "corners", corner, "gm1_s"),
                         "enc": number(table, path, "corners", corner, "enc_e", "total"),
                         "pm_0.2p": number(table, path, "corners", corner, "pm_deg", "0.2p"),
                         "pm_2p": number(table, path, "corners", corner, "pm_deg", "2p")}
        for group, held in GROUPS.items():
            found[corner][group] = math.hypot(*(terms[term] for term in held))
    return found


def samples(limits):
    """The mismatch samples of the enc_mismatch row."""
    try:
        rows = tomllib.loads(read(limits, "limits")).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise AgreeError(f"can't read {limits}: {error}") from None
    counts = [row.get("samples") for row in rows if row.get("name") == "enc_mismatch"]
    if len(counts) != 1 or isinstance(counts[0], bool) or not isinstance(counts[0], int) or counts[0] < 1:
        raise AgreeError(f"{limits} must have one spec row enc_mismatch with its samples")
    return counts[0]


def points(count):
    return list(CORNERS) + [f"sample_{sample}" for sample in range(1, count + 1)]


# The sign-off run

def place(row, where, count):
    """The point and figure of a row of values.csv, or None at a corner the model leaves out."""
    found = WHERE.fullmatch(where)
    if found is None:
        raise AgreeError(f"{row} at {where!r}: can't read the point")
    corner, conditions, sample = found.groups()
    if corner in UNMODELLED and sample is None:
        return None
    if corner not in CORNERS:
        raise AgreeError(f"{row} at {where}: the model has no corner {corner}")

    figure = ROWS[row]
    if figure == "pm":
        cdet = dict(word.split("=", 1) for word in conditions.split()).get("cdet")
        figure = f"pm_{cdet}"
        if figure not in SPEC_FIGURES:
            raise AgreeError(f"{row} at {where}: the model gives no phase margin at cdet {cdet}")

    if sample is None:
        return corner, figure
    if corner != NOMINAL or not 1 <= int(sample) <= count:
        raise AgreeError(f"{row} at {where}: the model's samples are 1 to {count} at {NOMINAL}")
    return f"sample_{int(sample)}", figure


def spec_values(folder, count, problems):
    """{(point, figure): {netlist: value}} of the rows of values.csv that the model predicts."""
    path = Path(folder) / "values.csv"
    table = list(csv.reader(io.StringIO(read(path, "sign-off figures"))))
    if not table or table[0] != HEADER:
        raise AgreeError(f"{path} does not start with its header {','.join(HEADER)}")

    found = {}
    for line, fields in enumerate(table[1:], start=2):
        if not fields or fields[0] not in ROWS:
            continue
        if len(fields) != len(HEADER) or not fields[4]:
            problems.append(f"{path}, line {line}: {len(fields)} fields, or no netlist")
            continue
        row, where, text, _, netlist = fields
        try:
            placed = place(row, where, count)
        except AgreeError as error:
            problems.append(str(error))
            continue
        if placed is None:
            continue
        point, figure = placed
        value = finite(text)
        if value is None:
            problems.append(f"{row} at {where} is {text!r}, not a finite number")
        elif netlist in found.setdefault((point, figure), {}):
            problems.append(f"{row} at {where} on the {netlist} appears twice")
        else:
            found[(point, figure)][netlist] = value
    return found


def logged(path, names, problems):
    """The one value of each 'name = value' line of a log, keyed by the figure (log name -> figure) it gives."""
    if not path.is_file():
        problems.append(f"{path} is missing")
        return {}
    text = path.read_text(errors="replace")
    found = {}
    for name, figure in names.items():
        values = re.findall(rf"^{name} *= *(\S+) *$", text, re.M)
        if len(values) != 1:
            problems.append(f"{path} prints {name} {len(values)} times, not once")
        elif finite(values[0]) is None:
            problems.append(f"{path}: {name} is {values[0]!r}, not a finite number")
        else:
            found[figure] = finite(values[0])
    return found


def run_folder(folder, point):
    if point in CORNERS:
        return Path(folder) / "noise" / RUN.format(corner=point)
    return Path(folder) / "noise" / (RUN.format(corner=NOMINAL) + "_" + point)


def measured(run, count):
    """{(point, figure): {netlist: value}} of every point and figure, or one AgreeError naming all that is missing."""
    folder = Path(run) / "spec"
    problems = []
    found = spec_values(folder, count, problems)

    for point in points(count):
        noise = run_folder(folder, point)
        figures = logged(noise / "run.log", {"gm1_s": "gm1"}, problems)
        if point in CORNERS:
            figures |= logged(noise / "post.log", {f"{group}_e": group for group in GROUPS}, problems)

        # The noise run is the enc row's, on its netlist
        netlists = list(found.get((point, "enc"), {}))
        if len(netlists) > 1:
            problems.append(f"enc at {point} is on {' and '.join(netlists)}, and its noise run holds one of them")
        elif netlists:
            for name, value in figures.items():
                found[(point, name)] = {netlists[0]: value}

    missing = {}
    for point in points(count):
        for figure in SPEC_FIGURES:
            if (point, figure) not in found:
                missing.setdefault(figure, []).append(point)
    problems += [f"{folder / 'values.csv'} has no {figure} at {', '.join(where)}" for figure, where in missing.items()]
    if problems:
        raise AgreeError("; ".join(problems))
    return found


# Judgement

def pending_rows(path):
    """(key, figure pattern, point pattern) of each gotsa:agree row of the pending list."""
    rows = []
    for line in read(path, "pending list").splitlines():
        words = line.split(None, 1)
        if not words or not words[0].startswith(PREFIX):
            continue
        key = words[0]
        parts = key.removeprefix(PREFIX).split(":")
        if len(parts) != 2 or not all(parts):
            raise AgreeError(f"{path}: {key} must read {PREFIX}FIGURE:POINT")
        if len(words) < 2:
            raise AgreeError(f"{path}: {key} needs its reason on the same line")
        rows.append((key, *parts))
    return rows


def covers(row, figure):
    _, name, point = row
    return fnmatchcase(figure.name, name) and fnmatchcase(figure.point, point)


def check(predicted, run, pending, limits):
    """Every figure against the model with the row of each known miss, and the pending rows that list no miss."""
    count = samples(limits)
    expected = predictions(predicted)
    found = measured(run, count)
    rows = pending_rows(pending)

    figures = []
    for point in points(count):
        model = expected[point if point in CORNERS else NOMINAL]
        names = FIGURES + tuple(GROUPS) if point in CORNERS else FIGURES
        for name in names:
            for netlist, value in sorted(found[(point, name)].items()):
                figure = Figure(point, name, netlist, model[name], value)
                listing = [row[0] for row in rows if covers(row, figure)]
                figures.append(replace(figure, known=listing[0]) if listing and not figure.within else figure)

    missed = [figure for figure in figures if not figure.within]
    stale = [row[0] for row in rows if not any(covers(row, figure) for figure in missed)]
    return figures, stale


def worst(figures):
    """The figure farthest from the model, of those the model gives a term for."""
    return max((figure for figure in figures if figure.predicted), key=lambda figure: figure.spread)


def main(args):
    """gotsa agree."""
    figures, stale = check(args.predicted, args.folder, args.pending, args.limits)
    for figure in figures:
        print(f"agree {figure}")

    unlisted = [figure for figure in figures if not figure.within and not figure.known]
    for figure in unlisted:
        print(f"gotsa agree: {figure.label} is {figure.ratio:.3f} times the model, and no row of {args.pending} "
              "lists it", file=sys.stderr)
    for key in stale:
        print(f"gotsa agree: {key} in {args.pending} matches no miss; the row must be removed", file=sys.stderr)

    farthest = worst(figures)
    termless = sorted({figure.name for figure in figures if not figure.predicted})
    known = sum(bool(figure.known) for figure in figures)
    print(f"agree: figures {len(figures)}, misses {len(unlisted)}, known misses {known}, worst ratio "
          f"{farthest.ratio:.3f} at {farthest.label}"
          + (f", leaving out {', '.join(termless)} with no model term" if termless else ""))
    return 1 if unlisted or stale else 0
