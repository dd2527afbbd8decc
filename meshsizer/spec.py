"""Design targets of the modulator, read from one TOML file."""

import tomllib
from pathlib import Path

from meshsizer import kit

REQUIRED = {
    "kit": ("name", "nmos", "pmos"),
    "clock": ("frequency_hz", "band_hz"),
    "supply": ("vdd_min", "vdd_typ", "vdd_max", "vcm"),
    "temperature": ("min_c", "typ_c", "max_c"),
    "references": ("vrefp", "vrefn"),
}


class SpecError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"design targets {path} are missing")
    try:
        with open(path, "rb") as handle:
            targets = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"design targets {path} are not valid TOML: {error}") from None
    for table, keys in REQUIRED.items():
        for key in keys:
            if key not in targets.get(table, {}):
                raise SpecError(f"design targets {path} have no {table}.{key}")
    try:
        kit.kit_root(targets["kit"]["name"])
    except kit.KitError as error:
        raise SpecError(str(error)) from None
    clock = targets["clock"]
    targets["derived"] = {
        "osr": clock["frequency_hz"] / (2 * clock["band_hz"]),
        "half_period_s": 0.5 / clock["frequency_hz"],
    }
    return targets


def limits(path):
    """Corners and rows of the locked specification, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification {path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification {path} is not valid TOML: {error}") from None
    corners = {corner["name"]: corner for corner in table.get("corner", []) if "name" in corner}
    rows = {row["name"]: row for row in table.get("spec", []) if "name" in row}
    if not corners or not rows:
        raise SpecError(f"specification {path} has no [[corner]] or no [[spec]] rows")
    return {"corners": corners, "rows": rows}
