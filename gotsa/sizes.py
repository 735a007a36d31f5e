"""The sizes of every cell, kept in cells/sizes.toml, which both the netlist and the layout generators read."""

import math
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

# Area and fringe terms of the kit's cmim_core model
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_FRINGE_F_PER_UM = 40e-18

# cap_cmim per area at each capacitor corner, against typical
MIM_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Capacitance between fb and in beside the devices, from signoff's extraction of the
# drawn array. The kit's model leaves the plate parasitics to extraction, and Magic puts
# the TopMetal1 edge of each unit over its own Metal5 plate. The wiring figure holds for
# two rows of four units in their dummy ring.
MIM_EDGE_F = 0.284e-15
CF_WIRING_F = 6.6e-15


@dataclass(frozen=True)
class InputSizes:
    """M1, the input device, as its layout draws it."""

    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class FeedbackSizes:
    """Cf as an array of MIM units, Mf and its replica Mr at Mf's length, as the layout draws them."""

    mf_width: float
    mf_length: float
    mr_width: float
    mr_fingers: int
    cf: float = 200e-15
    cf_units: int = 8
    cf_rows: int = 2

    @property
    def cf_parasitic(self):
        """Extracted capacitance between fb and in beside the units' own."""
        return self.cf_units * MIM_EDGE_F + CF_WIRING_F

    @property
    def cf_side(self):
        """Side in um of a square unit that, with the parasitics, gives Cf, on a 10 nm grid."""
        unit = (self.cf - self.cf_parasitic) / self.cf_units
        a, b = MIM_AREA_F_PER_UM2, 4 * MIM_FRINGE_F_PER_UM
        side = (-b + math.sqrt(b * b + 4 * a * unit)) / (2 * a)
        return round(side, 2)

    @property
    def cf_columns(self):
        if self.cf_units % self.cf_rows:
            raise ValueError(f"{self.cf_units} Cf units don't fill {self.cf_rows} rows")
        return self.cf_units // self.cf_rows


def input_sizes(path=None):
    m1 = read_cell(path, "csa_input")["M1"]
    return InputSizes(m1.width, m1.length, m1.fingers)


def feedback_sizes(path=None):
    cell = read_cell(path, "csa_feedback")
    mf, mr, cf = cell["MF"], cell["MR"], cell["CF"]
    if mf.length != mr.length:
        raise SizesError(f"Mf and Mr must share one length, not {mf.length:g} and {mr.length:g} um")
    return FeedbackSizes(mf.width, mf.length, mr.width, mr.fingers, cf_units=cf.units)


def read_cell(path, cell):
    cells = load(FILE if path is None else path)
    if cell not in cells:
        raise SizesError(f"the sizes file has no cell {cell}")
    return cells[cell]


def mim_capacitance(width, length=None):
    """Capacitance in farads of a cap_cmim of the given sides in um, square if only one is given."""
    length = width if length is None else length
    return MIM_AREA_F_PER_UM2 * width * length + MIM_FRINGE_F_PER_UM * 2 * (width + length)


# Elements of the sizes file

@dataclass(frozen=True)
class Mos:
    """One MOS instance: total width and length in um, whole fingers, and its current at tt in A."""

    device: str
    width: float
    length: float
    fingers: int = 1
    current: float = 0.0

    @property
    def finger_width(self):
        return self.width / self.fingers

    def spice(self, name, drain, gate, source, bulk):
        return (f"X{name} {drain} {gate} {source} {bulk} {self.device} "
                f"w={self.width:g}u l={self.length:g}u ng={self.fingers}")


@dataclass(frozen=True)
class Resistor:
    """An rppd of one or more equal segments in series, each width by length in um."""

    width: float
    length: float
    segments: int = 1

    def spice(self, name, first, second, bulk="vss"):
        nodes = [first] + [f"{name.lower()}_{n}" for n in range(1, self.segments)] + [second]
        return "\n".join(f"X{name}{'' if self.segments == 1 else n + 1} {nodes[n]} {nodes[n + 1]} {bulk} rppd "
                         f"w={self.width:g}u l={self.length:g}u" for n in range(self.segments))


@dataclass(frozen=True)
class Capacitor:
    """A cap_cmim of equal units in parallel, each width by length in um."""

    width: float
    length: float
    units: int = 1

    @property
    def value(self):
        return self.units * mim_capacitance(self.width, self.length)

    def spice(self, name, top, bottom):
        return "\n".join(f"X{name}{'' if self.units == 1 else n + 1} {top} {bottom} cap_cmim "
                         f"w={self.width:g}u l={self.length:g}u" for n in range(self.units))


# The sizes file

FILE = Path(__file__).resolve().parent.parent / "cells" / "sizes.toml"
KINDS = {"mos": Mos, "rppd": Resistor, "cap_cmim": Capacitor}


class SizesError(RuntimeError):
    """A sizes file that is missing or can't be read."""


def kind_of(element):
    return next(name for name, kind in KINDS.items() if isinstance(element, kind))


def dump(cells, path=FILE, generator="gotsa size (gotsa/sizer.py)"):
    """Write cells, a mapping of cell to {instance: element}, as the sizes file."""
    lines = [f"# Generated by {generator}; edit the sizer, not this file.\n"]
    for cell, elements in cells.items():
        for name, element in elements.items():
            lines.append(f"\n[{cell}.{name}]\nkind = \"{kind_of(element)}\"\n")
            for key, value in asdict(element).items():
                lines.append(f"{key} = {value!r}\n" if not isinstance(value, str) else f"{key} = \"{value}\"\n")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(lines))
    return path


def load(path=FILE):
    """The sizes file as a mapping of cell to {instance: element}."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path} does not exist (gotsa size writes it)") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"can't read {path}: {error}") from None
    cells = {}
    for cell, elements in table.items():
        cells[cell] = {}
        for name, fields in elements.items():
            fields = dict(fields)
            kind = KINDS.get(fields.pop("kind", None))
            if kind is None:
                raise SizesError(f"{path}: {cell}.{name} has no known kind ({', '.join(KINDS)})")
            try:
                cells[cell][name] = kind(**fields)
            except TypeError as error:
                raise SizesError(f"{path}: {cell}.{name}: {error}") from None
    return cells
