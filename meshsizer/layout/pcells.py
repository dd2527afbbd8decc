"""The kit's PCell library (SG13_dev) in standalone klayout.db."""

import sys
import tempfile

import klayout.db as db

from meshsizer import kit
from meshsizer.layout.sizing import MODELS, LayoutError

LIBRARY = "SG13_dev"


def library(kit_name="ihp-sg13g2"):
    paths = [str(path) for path in kit.klayout_paths(kit_name)]
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found

    # The kit's PCell code imports pya, which only the KLayout application provides.
    for path in reversed(paths):
        if path not in sys.path:
            sys.path.insert(0, path)
    sys.modules.setdefault("pya", db)

    # The library writes and removes one fixed file name in the temporary folder while it loads,
    # so two layouts built at once remove each other's file. Each process loads it from a folder
    # of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="meshsizer_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except ImportError as error:
            raise LayoutError(f"cannot load the PCells of {kit_name} from {paths[0]}: {error}") from None
        finally:
            tempfile.tempdir = shared

    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise LayoutError(f"the PCells of {kit_name} did not register the library {LIBRARY}")
    return found


def size(value):
    return f"{round(value, 4):g}u"


def transistor(layout, model, width, length, fingers):
    """A PCell variant of one transistor with the given total width (um), length (um) and finger count."""
    cell = layout.create_cell(MODELS[model][0], LIBRARY,
                              {"w": size(width), "l": size(length), "ng": fingers})
    if cell is None:
        raise LayoutError(f"PCell {MODELS[model][0]} of {LIBRARY} could not be drawn")
    return cell
