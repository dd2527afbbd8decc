"""SNDR of the bits the sndr testbench wrote, run by signoff in the testbench's run folder."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meshsizer.dsm import fft

COLUMNS = ["time", "u", "v1", "v2", "y"]
SPACING_TOLERANCE = 1e-9
UNDECIDED = 0.5


class PostError(ValueError):
    pass


def parse_row(line, number):
    tokens = line.split()
    if len(tokens) != len(COLUMNS):
        raise PostError(f"line {number} holds {len(tokens)} values, {len(COLUMNS)} expected: {line.strip()!r}")
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise PostError(f"line {number} is not a row of numbers: {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise PostError(f"line {number} holds a value that is not finite: {line.strip()!r}")
    return values


def read_samples(path, clocks, clock_hz):
    """The bits (+1 or -1) of a wrdata record of exactly `clocks` rows, one clock apart."""
    if clocks < 1 or not clock_hz > 0:
        raise PostError(f"clocks {clocks} and clock {clock_hz} Hz must be positive")
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, ValueError) as error:
        raise PostError(f"cannot read {path}: {error}") from None

    if not lines or lines[0].split() != COLUMNS:
        header = lines[0].strip() if lines else ""
        raise PostError(f"{path} must begin with the header '{' '.join(COLUMNS)}', not {header!r}")
    rows = [parse_row(line, number) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if len(rows) != clocks:
        raise PostError(f"{path} holds {len(rows)} clocks, {clocks} expected")
    table = np.array(rows)

    period = 1 / clock_hz
    spacing = np.diff(table[:, 0])
    wrong = np.flatnonzero(np.abs(spacing - period) > SPACING_TOLERANCE)
    if wrong.size:
        row = wrong[0]
        raise PostError(f"samples {row + 1} and {row + 2} are {spacing[row]:.6e} s apart, not one clock of {period:.6e} s")

    y = table[:, 4]
    undecided = np.flatnonzero(np.abs(y) < UNDECIDED)
    if undecided.size:
        row = undecided[0]
        raise PostError(f"the bit of sample {row + 1} is undecided (y = {y[row]:g})")
    return np.where(y > 0, 1.0, -1.0)


def main(argv=None):
    default = Path(os.environ.get("SIGNOFF_DIR") or ".") / "sndr_samples.txt"
    parser = argparse.ArgumentParser(description="SNDR of the sndr testbench's samples")
    parser.add_argument("--clocks", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--band", type=float, default=4e3)
    parser.add_argument("--clock", type=float, default=1.024e6)
    parser.add_argument("--samples", type=Path, default=default)
    args = parser.parse_args(argv)

    try:
        bits = read_samples(args.samples, args.clocks, args.clock)
        figures = fft.sndr(bits, args.bin, args.band, args.clock, clocks=args.clocks)
    except (PostError, fft.SpectrumError) as error:
        sys.exit(f"sndr_post: {error}")

    for name in ("sndr_db", "sfdr_db", "bits"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"clocks_read = {len(bits)}")
    print(f"ones_fraction = {np.mean(bits > 0):.4f}")


if __name__ == "__main__":
    main()
