"""Paths, layers and PCells of the process kit."""

import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

# GDS layer and datatype of the SG13G2 layers we draw or read
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
}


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


def layer(layout, name):
    """Index of a named kit layer in a layout."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
