"""In-band residual power of the dsm2 integrators, referred to the input, for one run or a run and its reference."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from meshsizer import sizing_file

COLUMNS = ("time", "u", "v1", "v2", "y")
BENCH_KEYS = ("coefficients", "reference_span_v", "band_hz", "clock_hz", "residual_limit_v2", "noise_target_v2")
COEFFICIENTS = ("a1", "a2", "b2")
# 1024 clocks hold four bins of the 4 kHz band. Fewer leave little beside the mean and the Hann
# window's main lobe.
MINIMUM_ROWS = 1024
SPACING_TOLERANCE_S = 1e-9
UNDECIDED = 0.5

FIGURES = (
    ("e1_inband_v2", "e1 in-band (V^2)"),
    ("e2_inband_v2", "e2 in-band (V^2)"),
    ("inband_v2", "total in-band (V^2)"),
    ("r1_rms_v", "r1 rms (V)"),
    ("r2_rms_v", "r2 rms (V)"),
)


class ResidualError(RuntimeError):
    pass


def positive(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ResidualError(f"sizing file {path}: bench value {name} = {value!r} is not a positive number")
    return float(value)


def read_bench(path):
    bench = sizing_file.read_json(path, ("bench",), ResidualError)["bench"]
    if not isinstance(bench, dict):
        raise ResidualError(f"sizing file {path}: 'bench' holds no object")
    missing = [key for key in BENCH_KEYS if key not in bench]
    if missing:
        raise ResidualError(f"sizing file {path}: the bench has no {', '.join(missing)}")

    coefficients = bench["coefficients"]
    if not isinstance(coefficients, dict):
        raise ResidualError(f"sizing file {path}: the bench coefficients hold no object")
    missing = [key for key in COEFFICIENTS if key not in coefficients]
    if missing:
        raise ResidualError(f"sizing file {path}: the bench coefficients have no {', '.join(missing)}")

    values = {key: positive(bench[key], key, path) for key in BENCH_KEYS if key != "coefficients"}
    values["coefficients"] = {key: positive(coefficients[key], key, path) for key in COEFFICIENTS}
    return values


def read_samples(path):
    """{column: array} of an ngspice wrdata table with one row a clock."""
    path = Path(path)
    if not path.is_file():
        raise ResidualError(f"{path}: missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise ResidualError(f"{path}: cannot be read: {reason}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines or tuple(lines[0][1]) != COLUMNS:
        found = " ".join(lines[0][1]) if lines else "an empty file"
        raise ResidualError(f"{path}: the header must name the columns {' '.join(COLUMNS)}, found {found}")

    rows = []
    for number, fields in lines[1:]:
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            row = [float(field) for field in fields]
        except ValueError:
            raise ResidualError(f"{path}:{number}: cannot read the samples: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise ResidualError(f"{path}:{number}: not a number among the samples: {' '.join(fields)}")
        if abs(row[-1]) <= UNDECIDED:
            raise ResidualError(f"{path}:{number}: undecided bit, y = {row[-1]:g}")
        rows.append(row)

    table = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def first_rows(samples, clocks=None):
    rows = len(samples["time"])
    wanted = rows if clocks is None else clocks
    if wanted < MINIMUM_ROWS:
        raise ResidualError(f"{wanted} clocks are too few, the check needs at least {MINIMUM_ROWS}")
    if rows < wanted:
        raise ResidualError(f"the record holds {rows} clocks, fewer than the {wanted} asked for")
    return {name: values[:wanted] for name, values in samples.items()}


def overlap(records, clocks=None):
    """The clocks that every record holds, which must start at the same time."""
    if clocks is None:
        clocks = min(len(record["time"]) for record in records)
    records = [first_rows(record, clocks) for record in records]
    start = records[0]["time"][0]
    for record in records[1:]:
        if abs(record["time"][0] - start) > SPACING_TOLERANCE_S:
            raise ResidualError(f"the records start {start * 1e6:.6f} us and {record['time'][0] * 1e6:.6f} us, "
                                f"not on the same clock")
    return records


def check_spacing(time, clock_hz):
    period = 1 / clock_hz
    steps = np.diff(time)
    off = np.flatnonzero(np.abs(steps - period) > SPACING_TOLERANCE_S)
    if off.size:
        index = off[0]
        raise ResidualError(f"rows {index + 1} and {index + 2} are {steps[index] * 1e9:.3f} ns apart, "
                            f"not one clock of {period * 1e9:.3f} ns")


def residuals(samples, coefficients, span):
    """r1 and r2 with their means removed: the state steps beyond those of ideal integrators."""
    u, v1, v2 = samples["u"], samples["v1"], samples["v2"]
    if len(u) < 2:
        raise ResidualError("residuals need at least two clocks")
    feedback = np.where(samples["y"] > 0, span, -span)
    a1, a2, b2 = (coefficients[key] for key in COEFFICIENTS)

    first = np.diff(v1) - a1 * (u[:-1] - feedback[:-1])
    second = np.diff(v2) - a2 * (v1[:-1] - b2 * feedback[:-1])
    return first - first.mean(), second - second.mean()


def inband_power(x, band_hz, clock_hz):
    """Power of x in the bins 1 to K of a Hann-windowed spectrum, one-sided."""
    x = np.asarray(x, dtype=float)
    length = len(x)
    bins = math.floor(band_hz * length / clock_hz)
    if bins < 1:
        raise ResidualError(f"{length} samples do not resolve the {band_hz:g} Hz band at {clock_hz:g} Hz")
    if bins > length // 2:
        raise ResidualError(f"the {band_hz:g} Hz band lies above half the {clock_hz:g} Hz clock")
    if not np.all(np.isfinite(x)):
        raise ResidualError("not a number in the sequence")

    window = np.hanning(length + 1)[:-1]
    spectrum = np.fft.rfft(x * window)
    return float(2 * np.sum(np.abs(spectrum[1:bins + 1]) ** 2) / (length * np.sum(window ** 2)))


def figures(samples, bench, clocks=None):
    check_spacing(samples["time"], bench["clock_hz"])
    samples = first_rows(samples, clocks)
    rows = len(samples["time"])

    coefficients = bench["coefficients"]
    first, second = residuals(samples, coefficients, bench["reference_span_v"])
    referred_first = first / coefficients["a1"]
    referred_second = np.diff(second) / (coefficients["a1"] * coefficients["a2"])

    found = {
        "clocks": rows,
        "e1_inband_v2": inband_power(referred_first, bench["band_hz"], bench["clock_hz"]),
        "e2_inband_v2": inband_power(referred_second, bench["band_hz"], bench["clock_hz"]),
        "r1_rms_v": float(np.sqrt(np.mean(first ** 2))),
        "r2_rms_v": float(np.sqrt(np.mean(second ** 2))),
    }
    found["inband_v2"] = found["e1_inband_v2"] + found["e2_inband_v2"]
    return found


def compare(run, reference, limit_v2):
    """The run's total in-band power less the reference's, against the limit."""
    totals = (run["inband_v2"], reference["inband_v2"])
    if not all(math.isfinite(value) for value in (*totals, limit_v2)):
        raise ResidualError(f"cannot compare in-band powers {totals[0]} and {totals[1]} against {limit_v2}")
    difference = totals[0] - totals[1]
    return {"difference_v2": difference, "limit_v2": limit_v2, "pass": abs(difference) <= limit_v2}


def measure(paths, bench, clocks):
    """Figures of each record over the clocks that all of them hold, or over the first CLOCKS."""
    records = [read_samples(path) for path in paths]
    try:
        records = overlap(records, clocks)
    except ResidualError as error:
        raise ResidualError(f"{' and '.join(str(path) for path in paths)}: {error}") from None
    found = []
    for path, record in zip(paths, records):
        try:
            found.append(figures(record, bench))
        except ResidualError as error:
            raise ResidualError(f"{path}: {error}") from None
    return found


def table(run, reference=None):
    if reference is None:
        print(f"{'figure':<22}{'run':>12}")
        for key, label in FIGURES:
            print(f"{label:<22}{run[key]:>12.4g}")
        print(f"{'clocks':<22}{run['clocks']:>12}")
        return
    print(f"{'figure':<22}{'run':>12}{'reference':>12}{'difference':>12}")
    for key, label in FIGURES:
        print(f"{label:<22}{run[key]:>12.4g}{reference[key]:>12.4g}{run[key] - reference[key]:>12.4g}")
    print(f"{'clocks':<22}{run['clocks']:>12}{reference['clocks']:>12}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.check.residuals",
                                     description="in-band residual power of the dsm2 integrators, of one run "
                                                 "or of a run against its reference run")
    parser.add_argument("sizing", help="modulator sizing, such as build/sizing/dsm2.json")
    parser.add_argument("files", nargs="+", metavar="FILE",
                        help="samples of the run, then optionally of the reference run, then the JSON report")
    parser.add_argument("--clocks", type=int, help="use the first N clocks of each run, instead of all that both hold")
    args = parser.parse_intermixed_args(argv)
    if len(args.files) not in (2, 3):
        parser.error("give the run's samples, optionally the reference's samples, and the JSON report")
    *samples, report_path = args.files
    report_path = Path(report_path)

    try:
        # A report that is not a .json file is refused, because a forgotten report argument would
        # otherwise overwrite the reference samples.
        if report_path.suffix != ".json":
            raise ResidualError(f"the report {report_path} must be a .json file")
        bench = read_bench(args.sizing)
        measured = measure(samples, bench, args.clocks)
        report = {
            "sizing": str(args.sizing),
            "band_hz": bench["band_hz"],
            "clock_hz": bench["clock_hz"],
            "noise_target_v2": bench["noise_target_v2"],
            "clocks": measured[0]["clocks"],
            "run": {"samples": str(samples[0]), **measured[0]},
        }
        if len(measured) == 2:
            report["reference"] = {"samples": str(samples[1]), **measured[1]}
            report.update(compare(*measured, bench["residual_limit_v2"]))
        try:
            report_path.parent.mkdir(parents=True, exist_ok=True)
            report_path.write_text(json.dumps(report, indent=1) + "\n")
        except OSError as reason:
            raise ResidualError(f"cannot write the report {report_path}: {reason}") from None
    except ResidualError as error:
        print(f"residuals: error: {error}", file=sys.stderr)
        return 2

    table(*measured)
    print(f"residuals: noise target {bench['noise_target_v2']:.4g} V^2 in the {bench['band_hz']:g} Hz band")
    if len(measured) == 1:
        return 0
    print(f"residuals: total in-band difference {report['difference_v2']:.4g} V^2, "
          f"limit {report['limit_v2']:.4g} V^2")
    print(f"residuals: {'PASS' if report['pass'] else 'FAIL'}")
    return 0 if report["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
