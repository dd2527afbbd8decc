import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meshsizer.dsm import fft, model

ROOT = Path(__file__).resolve().parent.parent
GARBLED = ROOT / "tests" / "cases" / "sndr_post" / "garbled_samples.txt"
CLOCK, BAND, CLOCKS, WARMUP = 1.024e6, 4e3, 4096, 256
PERIOD = 1 / CLOCK
HEADER = " time            u               v1              v2              y"


def table(u, v1, v2, y):
    """Rows of a wrdata record sampled 40 ns before the end of each clock after the warm-up."""
    time = (WARMUP + 1 + np.arange(len(y))) * PERIOD - 40e-9
    return np.column_stack([time, u, v1, v2, y])


def write(directory, rows, header=HEADER):
    lines = [header] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path = directory / "sndr_samples.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(directory, *options, clocks=CLOCKS, signal_bin=3):
    command = [sys.executable, "-m", "meshsizer.dsm.sndr_post", "--clocks", str(clocks), "--bin", str(signal_bin), *options]
    return subprocess.run(command, cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(directory)},
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("sndr_post: ")
    assert reason in result.stderr


@pytest.fixture(scope="module")
def record():
    """The behavioural loop at -6 dBFS, input at bin 3, as the testbench would write it."""
    u = model.tone(CLOCKS, 3, 0.5, WARMUP)
    bits, states = model.second_order(u, model.Loop(a1=1 / 6, a2=1 / 8, b2=1 / 3), states=True)
    return table(u[WARMUP:], states[WARMUP:, 0], states[WARMUP:, 1], bits[WARMUP:])


# passing records
def test_model_record_gives_the_fft_figures(tmp_path, record):
    write(tmp_path, record)
    found = figures(run(tmp_path))
    expected = fft.sndr(record[:, 4], 3, BAND, CLOCK, clocks=CLOCKS)
    assert found["sndr_db"] == pytest.approx(expected["sndr_db"], abs=1e-3)
    assert found["sfdr_db"] == pytest.approx(expected["sfdr_db"], abs=1e-3)
    assert found["bits"] == pytest.approx(expected["bits"], abs=1e-3)
    assert 60 < found["sndr_db"] < 100
    assert found["clocks_read"] == CLOCKS
    assert found["ones_fraction"] == pytest.approx(np.mean(record[:, 4] > 0), abs=1e-4)


def test_square_wave_by_its_harmonics(tmp_path):
    # A square wave of 1024 clocks holds only odd harmonics, the one at m times bin 3 with an
    # amplitude in proportion to 1/sin(pi m / 1024). The Hann window spreads every harmonic over
    # three bins in the same shares, so a band of 12 bins holds exactly the fundamental and the
    # third harmonic, and the SFDR gains the 1.5 of the three bins over the centre one.
    clocks = 3072
    y = np.tile(np.r_[np.ones(512), -np.ones(512)], 3)
    write(tmp_path, table(0.5 * y, 0.1 * y, 0.01 * y, y))
    found = figures(run(tmp_path, clocks=clocks))
    sndr = 20 * math.log10(math.sin(3 * math.pi / 1024) / math.sin(math.pi / 1024))
    assert sndr == pytest.approx(9.5423, abs=1e-4)
    assert found["sndr_db"] == pytest.approx(sndr, abs=1e-4)
    assert found["sfdr_db"] == pytest.approx(sndr + 10 * math.log10(1.5), abs=1e-4)
    assert found["bits"] == pytest.approx((sndr - 1.76) / 6.02, abs=1e-4)
    assert found["clocks_read"] == clocks
    assert found["ones_fraction"] == 0.5


def test_samples_option_and_working_folder(tmp_path, record):
    write(tmp_path, record)
    by_option = run(tmp_path / "elsewhere", "--samples", str(tmp_path / "sndr_samples.txt"))
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "meshsizer.dsm.sndr_post", "--clocks", str(CLOCKS), "--bin", "3"]
    in_folder = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert figures(by_option) == figures(in_folder)


# limits
def test_clock_count_one_short_and_one_long_fail(tmp_path, record):
    write(tmp_path, record[:-1])
    fails(run(tmp_path), f"holds {CLOCKS - 1} clocks, {CLOCKS} expected")

    extra = record[-1] + [PERIOD, 0, 0, 0, 0]
    write(tmp_path, np.vstack([record, extra]))
    fails(run(tmp_path), f"holds {CLOCKS + 1} clocks, {CLOCKS} expected")


def test_spacing_just_past_a_nanosecond_fails(tmp_path, record):
    late = record.copy()
    late[-1, 0] += 1.1e-9
    write(tmp_path, late)
    fails(run(tmp_path), f"samples {CLOCKS - 1} and {CLOCKS} are")

    late[-1, 0] -= 0.2e-9
    write(tmp_path, late)
    assert run(tmp_path).returncode == 0


def test_bit_just_inside_half_scale_fails(tmp_path, record):
    weak = record.copy()
    row = np.flatnonzero(weak[:, 4] > 0)[0]
    weak[row, 4] = 0.49
    write(tmp_path, weak)
    fails(run(tmp_path), f"the bit of sample {row + 1} is undecided")

    weak[row, 4] = 0.51
    write(tmp_path, weak)
    assert figures(run(tmp_path))["sndr_db"] == pytest.approx(fft.sndr(record[:, 4], 3, BAND, CLOCK)["sndr_db"], abs=1e-3)


# broken records
def test_garbled_record_fails(tmp_path):
    fails(run(tmp_path, "--samples", str(GARBLED)), "line 5 is not a row of numbers")


def test_missing_record_fails(tmp_path):
    fails(run(tmp_path), "cannot read")


def test_wrong_header_fails(tmp_path, record):
    write(tmp_path, record, header=" time            u               v1              v2              dout")
    fails(run(tmp_path), "must begin with the header")


def test_empty_record_fails(tmp_path):
    (tmp_path / "sndr_samples.txt").write_text("")
    fails(run(tmp_path), "must begin with the header")


def test_short_line_fails(tmp_path, record):
    path = write(tmp_path, record)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    fails(run(tmp_path), "line 101 holds 4 values, 5 expected")


def test_nan_fails(tmp_path, record):
    broken = record.copy()
    broken[10, 2] = np.nan
    write(tmp_path, broken)
    fails(run(tmp_path), "line 12 holds a value that is not finite")


def test_spectrum_error_fails(tmp_path, record):
    write(tmp_path, record)
    fails(run(tmp_path, signal_bin=4), "input bin 4 must be a prime")
