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


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} are missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{what} {path} are not valid TOML: {error}") from None


def require(targets, tables, path):
    """Every key that a stage reads, so that a missing one fails before any work is done."""
    for table, keys in tables.items():
        if not isinstance(targets.get(table), dict):
            raise SpecError(f"design targets {path} have no [{table}] table")
        for key in keys:
            if key not in targets[table]:
                raise SpecError(f"design targets {path} have no {table}.{key}")


def load(path, tables=None):
    """The design targets, with every key of REQUIRED and of the stage's own tables."""
    targets = read_toml(path, "design targets")
    require(targets, REQUIRED | (tables or {}), path)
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
    table = read_toml(path, "specification limits")
    corners = {corner["name"]: corner for corner in table.get("corner", []) if "name" in corner}
    rows = {row["name"]: row for row in table.get("spec", []) if "name" in row}
    if not corners or not rows:
        raise SpecError(f"specification {path} has no [[corner]] or no [[spec]] rows")
    return {"corners": corners, "rows": rows}


def rows(path):
    """The project's own [[spec]] rows, keyed by name."""
    table = read_toml(path, "project rows")
    found = {row["name"]: row for row in table.get("spec", []) if "name" in row}
    if not found:
        raise SpecError(f"{path} has no [[spec]] rows")
    return found


def row_limits(path, wanted):
    """The bound of each wanted row, {key: (row, "min" or "max")}, as {key: limit}."""
    found = rows(path)
    limits = {}
    for key, (name, bound) in wanted.items():
        if name not in found or bound not in found[name]:
            raise SpecError(f"{path} has no row {name} with a {bound}")
        limits[key] = found[name][bound]
    return limits
