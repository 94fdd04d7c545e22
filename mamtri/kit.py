import os
import shutil
import sys
import tempfile
from functools import lru_cache

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# GDS LAYERS
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "trans": (26, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "thickgateox": (44, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "text": (63, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "polyres": (128, 0),
    "vmim": (129, 0),
}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(root, KIT)
    if not os.path.isdir(kit):
        raise KitError(f"process kit {KIT} not found under PDK_ROOT={root}")
    return kit


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: mamtri draws for {KIT} only")
    return pdk_root()


@lru_cache(maxsize=None)
def pcell_library():
    python = os.path.join(pdk_root(), "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if not os.path.isdir(folder):
            raise KitError(f"kit PCell folder missing: {folder}")
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # The library writes preprocessed modules into the temp folder under fixed names and deletes them
    # again, so two builds loading it at once can lose each other's files. Each load gets its own folder.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="mamtri-pcells-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers the library with KLayout)
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"PCell library {LIBRARY} did not register")
    return library


def new_layout():
    pcell_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def pcell(layout, device, **parameters):
    pcell_library()
    cell = layout.create_cell(device, LIBRARY, {k: v for k, v in parameters.items()})
    if cell is None:
        raise KitError(f"kit PCell {device} could not be created with {parameters}")
    return cell
