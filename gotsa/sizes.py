"""Device sizes of the cells, shared by the netlist and layout generators."""

from dataclasses import dataclass
import math

# Area and fringe terms of the kit's cmim_core model
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_FRINGE_F_PER_UM = 40e-18

# Capacitance between fb and in beside the devices, from signoff's extraction of the
# drawn array. The kit's model leaves the plate parasitics to extraction, and Magic puts
# the TopMetal1 edge of each unit over its own Metal5 plate. The wiring figure holds for
# two rows of four units in their dummy ring.
MIM_EDGE_F = 0.284e-15
CF_WIRING_F = 6.6e-15


@dataclass(frozen=True)
class InputSizes:
    """M1, the input device."""

    width: float = 200.0
    length: float = 1.0
    fingers: int = 20


@dataclass(frozen=True)
class FeedbackSizes:
    """Cf as an array of MIM units, Mf and its replica Mr."""

    cf: float = 200e-15
    cf_units: int = 8
    cf_rows: int = 2
    mf_width: float = 0.3
    mf_length: float = 5.0
    mr_width: float = 25.6
    mr_fingers: int = 4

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


def mim_capacitance(width, length=None):
    """Capacitance in farads of a cap_cmim of the given sides in um, square if only one is given."""
    length = width if length is None else length
    return MIM_AREA_F_PER_UM2 * width * length + MIM_FRINGE_F_PER_UM * 2 * (width + length)
