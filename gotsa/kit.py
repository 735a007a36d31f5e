"""Paths, layers and PCells of the process kit."""

import functools
import hashlib
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# The locked specification names the corners
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "csa.limits.toml"

# Files that make up the thick-oxide MOS models
MOS_MODEL_FILES = (
    "models/cornerMOShv.lib",
    "models/sg13g2_moshv_mod.lib",
    "models/sg13g2_moshv_parm.lib",
    "osdi/psp103.osdi",
)

# KLayout's layer properties of the kit, the one source of layer numbers
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(RuntimeError):
    """The process kit or one of its parts is missing."""


def kit_root(kit=KIT):
    """The kit's folder under $PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, so the kit {kit} can't be found")
    root = Path(pdk_root) / kit
    if kit != KIT or not (root / "libs.tech").is_dir():
        raise KitError(f"kit {kit} is not installed under PDK_ROOT ({pdk_root}); GOTSA needs {KIT}")
    return root


def pcell_library(kit=KIT):
    """Load SG13_dev into klayout.db and return it."""
    import klayout.db as db

    python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise KitError(f"kit {kit} has no PCell sources at {path}")
        if str(path) not in sys.path:
            sys.path.append(str(path))

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev on import
        library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError(f"kit {kit} did not register the PCell library SG13_dev")
    return library


@functools.lru_cache(maxsize=None)
def layer_map(kit=KIT):
    """GDS layer and datatype of every layer the kit's layer properties name, such as Metal1.drawing."""
    path = kit_root(kit) / LAYER_FILE
    if not path.is_file():
        raise KitError(f"kit {kit} has no layer properties at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"can't read the layers of {path}: {error}") from None

    found = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name and not source:
            continue
        numbers = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source or "")
        if not name or numbers is None:
            raise KitError(f"{path}: layer entry {name!r} has source {source!r}, not layer/datatype")
        found[name.strip()] = (int(numbers.group(1)), int(numbers.group(2)))
    if not found:
        raise KitError(f"{path} names no layers")
    return found


def layer_number(name, kit=KIT):
    """GDS layer and datatype of a kit layer. A bare name such as Metal1 is its drawing purpose."""
    table = layer_map(kit)
    full = name if "." in name else f"{name}.drawing"
    if full not in table:
        raise KitError(f"kit {kit} has no layer {name} in {LAYER_FILE}")
    return table[full]


def layer(layout, name, kit=KIT):
    """Index of a named kit layer in a layout."""
    return layout.layer(*layer_number(name, kit))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    # Sections of cornerRES.lib and cornerCAP.lib: typ, wcs or bcs
    res: str = "typ"
    cap: str = "typ"

    def sections(self):
        """The .lib lines of the corner's MOS, resistor and capacitor models."""
        return (f".lib cornerMOShv.lib mos_{self.process}\n.lib cornerRES.lib res_{self.res}\n"
                f".lib cornerCAP.lib cap_{self.cap}\n")


def corners(limits=LIMITS):
    """The corners of the locked specification, in its order."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"can't read the corners from {path}: {error}") from None
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "typ"), c.get("cap", "typ"))
            for c in table.get("corner", [])]


def corner(name, limits=LIMITS):
    """One corner of the specification, by name."""
    known = corners(limits)
    for each in known:
        if each.name == name:
            return each
    raise KitError(f"corner {name} is not one of {', '.join(c.name for c in known)}")


def spec_max(name, unit, limits=LIMITS):
    """The max of the specification's one [[spec]] row of that name, a positive number in unit."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"can't read the {name} limit from {path}: {error}") from None

    specs = table.get("spec", [])
    if not isinstance(specs, list):
        raise KitError(f"{path}: spec is not a list of [[spec]] rows")
    rows = [row for row in specs if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise KitError(f"{path} has {len(rows)} [[spec]] rows named {name}, not one")
    row = rows[0]
    value = row.get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}: the {name} row's max is {value!r}, not a positive number")
    if row.get("unit") != unit:
        raise KitError(f"{path}: the {name} row's unit is {row.get('unit')!r}, not {unit}")
    return float(value)


def ngspice_folder(kit=KIT):
    """The kit's ngspice folder, with .spiceinit, models and OSDI files."""
    folder = kit_root(kit) / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise KitError(f"kit {kit} has no ngspice set-up at {folder}")
    return folder


def mos_devices(kit=KIT):
    """Names of the thick-oxide MOS subcircuits that the kit's model file defines."""
    path = ngspice_folder(kit) / "models" / "sg13g2_moshv_mod.lib"
    if not path.is_file():
        raise KitError(f"kit {kit} has no model file {path}")
    return re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)


def check_device(device, kit=KIT):
    """Fail unless the kit has a thick-oxide MOS of this name."""
    known = mos_devices(kit)
    if device not in known:
        raise KitError(f"kit {kit} has no device {device}; its thick-oxide MOS are {', '.join(known)}")


def model_fingerprint(kit=KIT):
    """Short SHA-256 over the MOS model files, which the kit carries no version number for."""
    folder = ngspice_folder(kit)
    digest = hashlib.sha256()
    for name in MOS_MODEL_FILES:
        path = folder / name
        if not path.is_file():
            raise KitError(f"kit {kit} has no model file {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


@functools.lru_cache(maxsize=None)
def flicker_exponent(device, kit=KIT):
    """The PSP flicker exponent EF (efo) of a thick-oxide MOS, from the kit's parameter file."""
    check_device(device, kit)
    path = ngspice_folder(kit) / "models" / "sg13g2_moshv_parm.lib"
    if not path.is_file():
        raise KitError(f"kit {kit} has no parameter file {path}")

    # The card of the plain model, up to the next .model line
    model = device.replace("sg13_", "sg13g2_") + "_psp"
    text = path.read_text()
    card = re.search(rf"^\.model\s+{model}\s+(.*?)(?=^\.model|\Z)", text, re.M | re.S | re.I)
    if card is None:
        raise KitError(f"{path} has no model card {model}")
    value = re.search(r"\befo\s*=\s*'?([-+0-9.eE]+)'?", card.group(1))
    if value is None:
        raise KitError(f"{path}: model card {model} gives no efo")
    return float(value.group(1))
