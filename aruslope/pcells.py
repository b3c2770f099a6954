"""The kit's SG13_dev PCells and layer numbers, for klayout.db outside the KLayout application."""

import contextlib
import os
import sys
import tempfile

import klayout.db as db

from . import kit

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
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
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}

_loaded = None


@contextlib.contextmanager
def _quiet():
    """Silence file descriptor 1, where the kit's logger writes a psutil warning for every PCell module."""
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 1)
        yield
    finally:
        os.dup2(saved, 1)
        os.close(saved)


def library():
    """Register SG13_dev once per process and return it."""
    global _loaded
    if _loaded is not None:
        return _loaded
    folder = kit.root() / "libs.tech" / "klayout" / "python"
    for path in (folder / "pycell4klayout-api" / "source" / "python", folder):
        if not path.is_dir():
            raise kit.KitError(f"{path} does not exist")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # The kit writes its preprocessed modules to fixed names in the temporary folder and deletes them after
    # loading, so two builds starting together would trip over each other. Each load gets its own folder.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2-pcells-") as private, _quiet():
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved

    _loaded = db.Library.library_by_name(LIBRARY)
    if _loaded is None:
        raise kit.KitError(f"the kit's PCell module did not register {LIBRARY}")
    return _loaded


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def microns(value):
    """A length in metres as a PCell parameter string, on the 5 nm grid."""
    return f"{round(value * 1e6, 3):g}u"


def device(layout, name, **parameters):
    """A variant of the PCell name with string parameters such as w='1.16u'."""
    if name not in library().layout().pcell_names():
        raise kit.KitError(f"{LIBRARY} has no PCell {name}")
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise kit.KitError(f"{LIBRARY} {name} refused {parameters}")
    return cell


def shapes_of(cell, layer):
    return sorted((shape.box for shape in cell.each_shape(layer) if shape.is_box()), key=lambda box: (box.left, box.bottom))
