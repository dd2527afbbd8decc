"""Paths and simulator set-up of the process kit."""

import os
from pathlib import Path

KITS = ("ihp-sg13g2",)

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class KitError(RuntimeError):
    pass


def kit_root(name="ihp-sg13g2"):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': meshsizer knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' not found under {root}")
    return path


def model_dir(name="ihp-sg13g2"):
    return kit_root(name) / "libs.tech" / "ngspice" / "models"


def spiceinit(name="ihp-sg13g2"):
    return kit_root(name) / "libs.tech" / "ngspice" / ".spiceinit"


def mos_lib(corner, name="ihp-sg13g2"):
    if corner not in CORNERS:
        raise KitError(f"unknown process corner '{corner}': expected one of {', '.join(CORNERS)}")
    return f".lib {model_dir(name)}/cornerMOShv.lib mos_{corner}"


def passive_libs(res="typ", cap="typ", name="ihp-sg13g2"):
    for value in (res, cap):
        if value not in ("typ", "bcs", "wcs"):
            raise KitError(f"unknown passive corner '{value}': expected typ, bcs or wcs")
    models = model_dir(name)
    return [f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}"]


def environment(name="ihp-sg13g2"):
    # The machine's PDK names another kit, and the kit's .spiceinit reads $PDK, so it
    # would load the wrong model folders without this.
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root(name).parent)
    env["PDK"] = name
    env["OMP_NUM_THREADS"] = "1"
    return env


def klayout_paths(name="ihp-sg13g2"):
    python = kit_root(name) / "libs.tech" / "klayout" / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]
