# ----------------------------------------------------------------------------
# kit.py   SG13G2 device PCells in KLayout and in plain Python
# ----------------------------------------------------------------------------

import os
import sys

try:
    import pya as db
except ImportError:
    import klayout.db as db

KIT_NAME = "ihp-sg13g2"
DEVICE_LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, KIT_NAME)
    if not os.path.isdir(path):
        raise KitError(f"no {KIT_NAME} under PDK_ROOT")
    return path


def device_library():
    """the kit's SG13_dev PCell library, registered on first use"""
    library = db.Library.library_by_name(DEVICE_LIBRARY)
    if library is not None:
        return library

    python = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The kit's code imports pya, which plain Python only has as klayout.db.
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = db.Library.library_by_name(DEVICE_LIBRARY)
    if library is None:
        raise KitError(f"{DEVICE_LIBRARY} did not register")
    return library


def fmt(value):
    """a length in um as the kit's PCells take it"""
    return f"{round(value, 4):g}u"
