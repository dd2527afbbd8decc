"""The identity of the kit's PSP103 binary and the limited copy: terminal currents of the same driven decks.

Each pair of tables, one written with each binary by meshsizer.standin.identity_runs, must hold the
same columns, the same drive (the scale and every voltage column equal) and, in every other column,
|kit - copy| <= relative * (the column's largest magnitude in the kit's table) + absolute(unit).
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

# the drive: the scale column and the terminal voltages, which both runs must share exactly
DRIVE_PREFIXES = ("time", "v-sweep", "v(")
# the drive may differ by the last printed digit, no more
DRIVE_RELATIVE = 1e-12


class IdentityError(RuntimeError):
    pass


def read_table(path):
    """(names, rows) of an ngspice wrdata table with a header line; raises IdentityError otherwise."""
    path = Path(path)
    if not path.is_file():
        raise IdentityError(f"{path}: missing")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as reason:
        raise IdentityError(f"{path}: cannot be read: {reason}") from None
    if len(lines) < 2:
        raise IdentityError(f"{path}: no rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise IdentityError(f"{path}: the header names a column twice")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise IdentityError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise IdentityError(f"{path}:{number}: a field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise IdentityError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    return names, np.array(rows)


def unit(name):
    """The unit of a column: terminal currents and the model's current, conductances and capacitances."""
    name = name.lower()
    if name.startswith("i("):
        return "A"
    if name.startswith("@") and name.endswith("]"):
        quantity = name[name.rindex("[") + 1:-1]
        if quantity.startswith("i"):
            return "A"
        if quantity.startswith("g"):
            return "S"
        if quantity.startswith("c"):
            return "F"
    raise IdentityError(f"column {name}: no unit known for it")


def compare(kit, copy, relative, absolute, start=None):
    """The worst column of a pair of tables, as |kit - copy| over its tolerance; above 1 fails.

    START, for a transient, drops the rows before that time from both tables.
    """
    (kit_names, kit_rows), (copy_names, copy_rows) = kit, copy
    if kit_names != copy_names:
        raise IdentityError(f"the tables name different columns: {' '.join(kit_names)} and {' '.join(copy_names)}")
    if start is not None:
        if kit_names[0] != "time":
            raise IdentityError("a start time needs a transient table")
        kit_rows, copy_rows = kit_rows[kit_rows[:, 0] >= start], copy_rows[copy_rows[:, 0] >= start]
    if len(kit_rows) == 0:
        raise IdentityError("no rows to compare")
    if kit_rows.shape != copy_rows.shape:
        raise IdentityError(f"the tables hold {len(kit_rows)} and {len(copy_rows)} rows: the runs took different points")

    worst = {"ratio": -1.0}
    compared = 0
    for index, name in enumerate(kit_names):
        a, b = kit_rows[:, index], copy_rows[:, index]
        peak = float(np.max(np.abs(a)))
        difference = np.abs(a - b)
        if name.lower().startswith(DRIVE_PREFIXES):
            off = np.flatnonzero(difference > DRIVE_RELATIVE * max(peak, 1e-30))
            if off.size:
                raise IdentityError(f"column {name} differs at row {off[0] + 1} ({a[off[0]]:.12g} against "
                                    f"{b[off[0]]:.12g}): the two runs were not driven alike")
            continue
        floor = absolute.get(unit(name))
        if floor is None:
            raise IdentityError(f"column {name}: no absolute tolerance for {unit(name)}")
        tolerance = relative * peak + floor
        row = int(np.argmax(difference))
        ratio = float(difference[row] / tolerance)
        compared += 1
        if ratio > worst["ratio"]:
            worst = {"ratio": ratio, "column": name, "row": row + 1, "kit": float(a[row]), "copy": float(b[row]),
                     "difference": float(difference[row]), "tolerance": tolerance, "peak": peak,
                     "relative_to_peak": float(difference[row] / peak) if peak > 0 else math.inf}
    if not compared:
        raise IdentityError("no current, conductance or capacitance column to compare")
    return {**worst, "columns": compared, "rows": len(kit_rows), "pass": worst["ratio"] <= 1}


def pairs(folder):
    """(name, kit file, copy file, start) of every table that a stage wrote with both binaries."""
    folder = Path(folder)
    found = []
    for stage in ("grid", "replay"):
        kit = folder / stage / "kit"
        if not kit.is_dir():
            raise IdentityError(f"{kit}: missing, run the {stage} stage first")
        tables = sorted(kit.glob("*/*.txt"))
        if not tables:
            raise IdentityError(f"{kit}: no tables")
        for table in tables:
            relative_path = table.relative_to(kit)
            copy = folder / stage / "limited" / relative_path
            found.append((f"{stage}/{relative_path}", table, copy, stage))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.standin.identity",
                                     description="terminal currents of the kit's PSP103 against the limited copy")
    parser.add_argument("cases", help="design/sndr_standin.toml, for the tolerance and the replay's hold")
    parser.add_argument("folder", help="the identity runs, build/standin/identity")
    parser.add_argument("report", help="the JSON report")
    args = parser.parse_args(argv)
    try:
        import tomllib
        identity = tomllib.loads(Path(args.cases).read_text())["identity"]
        relative, absolute = identity["relative"], identity["absolute"]
        results = []
        for name, kit, copy, stage in pairs(args.folder):
            start = identity["replay_hold"] if stage == "replay" else None
            try:
                found = compare(read_table(kit), read_table(copy), relative, absolute, start)
            except IdentityError as error:
                found = {"pass": False, "error": str(error)}
            results.append({"table": name, **found})
    except (IdentityError, KeyError, OSError) as error:
        print(f"identity: error: {error}", file=sys.stderr)
        return 2
    passed = all(result["pass"] for result in results)
    report = {"relative": relative, "absolute": absolute, "tables": len(results), "pass": passed,
              "results": results}
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(json.dumps(report, indent=1) + "\n")
    for result in results:
        if "error" in result:
            print(f"{result['table']:<48} FAIL {result['error']}")
        else:
            print(f"{result['table']:<48} {'PASS' if result['pass'] else 'FAIL'} worst {result['column']} "
                  f"{result['relative_to_peak']:.2g} of its peak, {result['ratio']:.3g} of the tolerance")
    print(f"identity: {len(results)} tables, {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
