"""The locked corners and the crossings outside them."""

from gotsa import kit

# Names of the specification's corners, which kit.corner reads
LOCKED = ("tt", "ss_hot", "ff_cold")

# csa_bias's crossings
BIAS = (
    kit.Corner("ss_cold_wcs", "ss", 3.0, -40.0, "wcs", "typ"),
    kit.Corner("ff_hot_bcs", "ff", 3.6, 85.0, "bcs", "typ"),
    kit.Corner("ss_hot_bcs", "ss", 3.0, 85.0, "bcs", "bcs"),
    kit.Corner("ff_cold_wcs", "ff", 3.6, -40.0, "wcs", "wcs"),
)

# The worst swing of the shaper's amplifier, at ss with 3.0 V and the MIM at its small extreme, where Cf is
# least and the step at out greatest
SWING = kit.Corner("ss_low_bcs", "ss", 3.0, 85.0, "typ", "bcs")

CROSSINGS = BIAS + (SWING,)

# Every MOS process of cornerMOShv.lib with both passives at one extreme, at the specification's 3.3 V
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("bcs", "wcs")
TEMPERATURES = (-40.0, 27.0, 85.0)


def temperature_name(temp):
    """A temperature as a name may hold it: m40 for -40 degC."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


POWER = tuple(kit.Corner(f"{process}_{passives}_{temperature_name(temp)}", process, 3.3, temp, passives, passives)
              for process in PROCESSES for passives in PASSIVES for temp in TEMPERATURES)


def locked():
    """The locked corners, in the specification's values."""
    return [kit.corner(name) for name in LOCKED]


def cases(crossings=CROSSINGS):
    """The locked corners and then the given crossings."""
    return locked() + list(crossings)


def crossing(name, crossings=CROSSINGS):
    """One crossing, by name."""
    for each in crossings:
        if each.name == name:
            return each
    raise kit.KitError(f"crossing {name} is not one of {', '.join(c.name for c in crossings)}")
