"""Paths and simulator set-up of the process kit."""

import functools
import math
import os
import re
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


def corner_param(library, section, param, name="ihp-sg13g2"):
    """The text of one .param in one section of a corner library, such as cap_carea of cap_typ in cornerCAP.lib."""
    path = model_dir(name) / library
    if not path.is_file():
        raise KitError(f"{path} is missing")
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".LIB":
            current = words[1]
        match = re.match(rf"\s*\.param\s+{param}\s*=\s*(\S+)", line, re.I)
        if match and current == section:
            return match.group(1)
    raise KitError(f"{path} has no {param} in section {section}")


@functools.cache
def mim_density(cap="typ", name="ihp-sg13g2"):
    """Area capacitance of cap_cmim in F/um^2 at a passive corner, read from the kit's corner library.

    The model takes its length and width in um, so cap_carea is already per um^2.
    """
    if cap not in ("typ", "bcs", "wcs"):
        raise KitError(f"unknown passive corner '{cap}': expected typ, bcs or wcs")
    text = corner_param("cornerCAP.lib", f"cap_{cap}", "cap_carea", name)
    try:
        return math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise KitError(f"cornerCAP.lib: cannot read cap_carea '{text}' of cap_{cap}") from None


@functools.cache
def mim_perimeter(name="ihp-sg13g2"):
    """Edge capacitance of cap_cmim in F/um, the CJSW of its model card."""
    path = model_dir(name) / "capacitors_mod.lib"
    match = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", path.read_text(), re.I)
    edge = re.search(r"CJSW\s*=\s*([-+0-9.eE]+)", match.group(1), re.I) if match else None
    if edge is None:
        raise KitError(f"{path} has no cmim_core model with a CJSW")
    return float(edge.group(1))


def mim_capacitance(side_um, cap="typ", name="ihp-sg13g2"):
    """Capacitance of a square cap_cmim of the given side."""
    return mim_density(cap, name) * side_um**2 + mim_perimeter(name) * 4 * side_um


@functools.cache
def rppd_sheet(res="typ", name="ihp-sg13g2"):
    """Sheet resistance of rppd in ohm/sq at a passive corner, read from the kit's corner library."""
    if res not in ("typ", "bcs", "wcs"):
        raise KitError(f"unknown passive corner '{res}': expected typ, bcs or wcs")
    text = corner_param("cornerRES.lib", f"res_{res}", "rsh_rppd", name)
    try:
        return float(text)
    except ValueError:
        raise KitError(f"cornerRES.lib: cannot read rsh_rppd '{text}' of res_{res}") from None


@functools.cache
def rppd_temperature(name="ihp-sg13g2"):
    """First- and second-order temperature coefficients of rppd, (tc1 in 1/K, tc2 in 1/K^2)."""
    path = model_dir(name) / "resistors_mod.lib"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    card = re.search(r"^\.model\s+res_rppd\s+r3_cmc\s*\n((?:\s*\+.*\n?)*)", path.read_text(), re.I | re.M)
    if card is None:
        raise KitError(f"{path} has no model res_rppd")
    coefficients = []
    for key in ("tc1", "tc2"):
        found = re.search(rf"^\s*\+\s*{key}\s*=\s*(\S+)", card.group(1), re.I | re.M)
        try:
            coefficients.append(float(found.group(1)))
        except (AttributeError, ValueError):
            raise KitError(f"{path}: cannot read {key} of model res_rppd") from None
    return tuple(coefficients)


def rppd_sheet_at(temp, res="typ", name="ihp-sg13g2"):
    """Sheet resistance of rppd in ohm/sq at a passive corner and temperature in C."""
    tc1, tc2 = rppd_temperature(name)
    # the coefficients are taken about 27 C, the model's nominal temperature
    delta = temp - 27
    return rppd_sheet(res, name) * (1 + tc1 * delta + tc2 * delta**2)
