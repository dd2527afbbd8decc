"""Residuals of the dsm2 integrators, from loops generated here and small files in tests/cases/residuals."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from meshsizer.check import residuals
from meshsizer.check.residuals import ResidualError

CASES = Path(__file__).parent / "cases" / "residuals"
SIZING = CASES / "dsm2.json"
BENCH = residuals.read_bench(SIZING)
CLOCK_HZ = 1.024e6
BAND_HZ = 4000.0
A1, A2, B2 = 1 / 6, 1 / 8, 1 / 3


def loop(clocks, first=None, second=None):
    """Samples of an ideal loop driven by a 0.5 V sine at 750 Hz, with S = 1 and y = sign(v2). The
    sequences first and second are added to the increments of int1 and int2."""
    first = [0.0] * clocks if first is None else list(first)
    second = [0.0] * clocks if second is None else list(second)
    time = 4.8628125e-06 + np.arange(clocks) / CLOCK_HZ
    u = 0.5 * np.sin(2 * np.pi * 750 * np.arange(clocks) / CLOCK_HZ)
    v1, v2, y = [0.0] * clocks, [0.0] * clocks, [0.0] * clocks
    for index, drive in enumerate(u.tolist()):
        y[index] = 1.0 if v2[index] >= 0 else -1.0
        if index + 1 < clocks:
            v1[index + 1] = v1[index] + A1 * (drive - y[index]) + first[index]
            v2[index + 1] = v2[index] + A2 * (v1[index] - B2 * y[index]) + second[index]
    return {"time": time, "u": u, "v1": np.array(v1), "v2": np.array(v2), "y": np.array(y)}


def write(path, samples):
    table = np.column_stack([samples[name] for name in residuals.COLUMNS])
    np.savetxt(path, table, fmt="%.17e", header=" ".join(residuals.COLUMNS), comments=" ")
    return path


def inband_bins(length):
    return math.floor(BAND_HZ * length / CLOCK_HZ)


# sizing file
def test_bench_values_are_read():
    assert BENCH["coefficients"] == {"a1": pytest.approx(A1), "a2": pytest.approx(A2), "b2": pytest.approx(B2)}
    assert BENCH["clock_hz"] == CLOCK_HZ
    assert BENCH["band_hz"] == BAND_HZ
    assert BENCH["residual_limit_v2"] == pytest.approx(1.2559e-9, rel=1e-4)


@pytest.mark.parametrize("key", residuals.BENCH_KEYS)
def test_missing_bench_value_fails(tmp_path, key):
    sizing = json.loads(SIZING.read_text())
    del sizing["bench"][key]
    path = tmp_path / "dsm2.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ResidualError, match=key):
        residuals.read_bench(path)


def test_missing_coefficient_fails(tmp_path):
    sizing = json.loads(SIZING.read_text())
    del sizing["bench"]["coefficients"]["b2"]
    path = tmp_path / "dsm2.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ResidualError, match="b2"):
        residuals.read_bench(path)


def test_garbled_or_missing_sizing_fails(tmp_path):
    path = tmp_path / "dsm2.json"
    path.write_text(SIZING.read_text()[:-40])
    with pytest.raises(ResidualError, match="not valid JSON"):
        residuals.read_bench(path)
    with pytest.raises(ResidualError, match="missing"):
        residuals.read_bench(tmp_path / "absent.json")


# figures
def test_ideal_loop_leaves_rounding_only(tmp_path):
    found = residuals.figures(residuals.read_samples(write(tmp_path / "ideal.txt", loop(4096))), BENCH)
    assert found["clocks"] == 4096
    assert found["e1_inband_v2"] < 1e-20
    assert found["e2_inband_v2"] < 1e-20
    assert found["inband_v2"] < 1e-20
    assert found["r1_rms_v"] < 1e-12 and found["r2_rms_v"] < 1e-12


def test_white_int1_error_matches_its_band_share():
    clocks, sigma = 32768, 1e-4
    found = residuals.figures(loop(clocks, first=np.random.default_rng(3).normal(0, sigma, clocks)), BENCH)
    length = clocks - 1
    assert found["e1_inband_v2"] == pytest.approx(sigma ** 2 * 2 * inband_bins(length) / length / A1 ** 2, rel=0.2)
    assert found["r1_rms_v"] == pytest.approx(sigma, rel=0.02)
    assert found["r2_rms_v"] < 1e-12


def test_inband_sine_on_int1_gives_half_its_square():
    clocks, amplitude, bin_index = 4096, 1e-4, 7
    length = clocks - 1
    assert bin_index + 1 <= inband_bins(length)
    sine = amplitude * np.sin(2 * np.pi * bin_index * np.arange(clocks) / length)
    found = residuals.figures(loop(clocks, first=sine), BENCH)
    assert found["e1_inband_v2"] == pytest.approx(amplitude ** 2 / 2 / A1 ** 2, rel=0.05)
    assert found["r1_rms_v"] == pytest.approx(amplitude / math.sqrt(2), rel=0.01)
    assert found["inband_v2"] == pytest.approx(found["e1_inband_v2"], rel=1e-9)


def test_inband_sine_on_int2_is_referred_through_a_first_difference():
    # e2 holds clocks - 2 samples, and the difference of a sine at a bin of that length is a sine at the
    # same bin with amplitude 2 sin(pi k / M)
    clocks, amplitude, bin_index = 4096, 1e-3, 7
    length = clocks - 2
    sine = amplitude * np.sin(2 * np.pi * bin_index * np.arange(clocks) / length)
    found = residuals.figures(loop(clocks, second=sine), BENCH)
    difference = 2 * amplitude * math.sin(math.pi * bin_index / length)
    assert found["e2_inband_v2"] == pytest.approx(difference ** 2 / 2 / (A1 * A2) ** 2, rel=0.05)
    assert found["r2_rms_v"] == pytest.approx(amplitude / math.sqrt(2), rel=0.01)
    assert found["e1_inband_v2"] < 1e-20


def test_white_int2_error_is_shaped_out_of_the_band():
    clocks, sigma = 8192, 1e-4
    found = residuals.figures(loop(clocks, second=np.random.default_rng(5).normal(0, sigma, clocks)), BENCH)
    length = clocks - 2
    unshaped = sigma ** 2 * 2 * inband_bins(length) / length / (A1 * A2) ** 2
    # without the first difference e2 would come out near unshaped
    assert found["e2_inband_v2"] < 0.01 * unshaped
    assert found["e2_inband_v2"] > 0


def test_inband_power_of_white_noise():
    length, sigma = 65536, 0.3
    power = residuals.inband_power(np.random.default_rng(7).normal(0, sigma, length), BAND_HZ, CLOCK_HZ)
    assert power == pytest.approx(sigma ** 2 * 2 * inband_bins(length) / length, rel=0.2)


def test_band_without_a_bin_fails():
    with pytest.raises(ResidualError, match="do not resolve"):
        residuals.inband_power(np.ones(255), BAND_HZ, CLOCK_HZ)
    with pytest.raises(ResidualError, match="not a number"):
        residuals.inband_power(np.full(4096, np.nan), BAND_HZ, CLOCK_HZ)


def test_record_of_1024_clocks_is_just_long_enough():
    # 1024 clocks hold four bins of the 4 kHz band at 1.024 MHz
    samples = loop(1024)
    assert residuals.figures(samples, BENCH)["clocks"] == 1024
    with pytest.raises(ResidualError, match="1023 clocks are too few"):
        residuals.figures(samples, BENCH, clocks=1023)
    with pytest.raises(ResidualError, match="1023 clocks are too few"):
        residuals.figures({name: values[:1023] for name, values in samples.items()}, BENCH)


# comparison
@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("factor, passes", [(1.01, False), (0.99, True)])
def test_difference_either_side_of_the_limit(swapped, factor, passes):
    limit = BENCH["residual_limit_v2"]
    low, high = {"inband_v2": 2e-9}, {"inband_v2": 2e-9 + factor * limit}
    run, reference = (low, high) if swapped else (high, low)
    verdict = residuals.compare(run, reference, limit)
    assert verdict["pass"] is passes
    assert verdict["difference_v2"] == pytest.approx((-1 if swapped else 1) * factor * limit)


def test_compare_of_a_nan_fails():
    with pytest.raises(ResidualError):
        residuals.compare({"inband_v2": math.nan}, {"inband_v2": 1e-9}, BENCH["residual_limit_v2"])


# broken records
def test_missing_samples_fail(tmp_path):
    with pytest.raises(ResidualError, match="missing"):
        residuals.read_samples(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(ResidualError, match=r"garbled.txt:7: cannot read"):
        residuals.read_samples(CASES / "garbled.txt")


@pytest.mark.parametrize("header", ["time u v2 v1 y", "time u v1 v2", ""])
def test_wrong_header_fails(tmp_path, header):
    path = write(tmp_path / "samples.txt", loop(64))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(ResidualError, match="header"):
        residuals.read_samples(path)


@pytest.mark.parametrize("bit", [0.1, 0.5, -0.5])
def test_undecided_bit_fails(tmp_path, bit):
    samples = loop(64)
    samples["y"][10] = bit
    with pytest.raises(ResidualError, match=":12: undecided bit"):
        residuals.read_samples(write(tmp_path / "samples.txt", samples))


def test_bit_just_past_undecided_is_read(tmp_path):
    samples = loop(64)
    samples["y"][10] = -0.51
    assert residuals.read_samples(write(tmp_path / "samples.txt", samples))["y"][10] == -0.51


def test_nan_fails(tmp_path):
    samples = loop(64)
    samples["v1"][20] = np.nan
    with pytest.raises(ResidualError, match=":22: not a number"):
        residuals.read_samples(write(tmp_path / "samples.txt", samples))


@pytest.mark.parametrize("shift_s, passes", [(2e-9, False), (1.1e-9, False), (-1.1e-9, False), (0.9e-9, True)])
def test_spacing_off_by_more_than_a_nanosecond_fails(shift_s, passes):
    samples = loop(1024)
    samples["time"][200] += shift_s
    if passes:
        assert residuals.figures(samples, BENCH)["clocks"] == 1024
    else:
        with pytest.raises(ResidualError, match="apart"):
            residuals.figures(samples, BENCH)


def test_too_few_rows_fail():
    samples = loop(1024)
    assert len(residuals.first_rows(samples)["time"]) == 1024
    short = {name: values[:1023] for name, values in samples.items()}
    with pytest.raises(ResidualError, match="1023 clocks are too few"):
        residuals.first_rows(short)
    with pytest.raises(ResidualError, match="1023 clocks are too few"):
        residuals.first_rows(samples, 1023)


def test_clocks_beyond_the_record_fail():
    with pytest.raises(ResidualError, match="fewer than the 4097"):
        residuals.figures(loop(4096), BENCH, clocks=4097)


def test_clocks_take_the_first_rows():
    clocks = 2048
    late = np.where(np.arange(clocks) >= 1200, 1e-3, 0.0) * np.random.default_rng(9).normal(0, 1, clocks)
    samples = loop(clocks, first=late)
    assert residuals.figures(samples, BENCH, clocks=1024)["inband_v2"] < 1e-20
    assert residuals.figures(samples, BENCH)["inband_v2"] > 1e-10


# command line
def run(capsys, *arguments):
    code = residuals.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def test_one_run_reports_its_figures(tmp_path, capsys):
    report = tmp_path / "report.json"
    code, out, err = run(capsys, SIZING, write(tmp_path / "run.txt", loop(1024)), report)
    assert code == 0, err
    assert "PASS" not in out and "FAIL" not in out
    found = json.loads(report.read_text())
    assert found["run"]["clocks"] == 1024
    assert "pass" not in found


@pytest.mark.parametrize("clocks", [[], ["--clocks", 1024]], ids=["overlap", "asked"])
@pytest.mark.parametrize("swapped", [False, True])
def test_ideal_runs_of_unequal_length_pass_over_the_shorter(tmp_path, capsys, clocks, swapped):
    report = tmp_path / "report.json"
    files = [write(tmp_path / "long.txt", loop(4096)), write(tmp_path / "short.txt", loop(1024))]
    code, out, err = run(capsys, SIZING, *(files[::-1] if swapped else files), report, *clocks)
    assert code == 0, err
    assert out.splitlines()[-1] == "residuals: PASS"
    found = json.loads(report.read_text())
    assert found["clocks"] == found["run"]["clocks"] == found["reference"]["clocks"] == 1024
    assert found["pass"] is True


@pytest.mark.parametrize("swapped", [False, True])
@pytest.mark.parametrize("short", [1023, 0], ids=["1023 clocks", "empty"])
def test_overlap_under_1024_clocks_fails(tmp_path, capsys, short, swapped):
    full = loop(4096)
    files = [write(tmp_path / "long.txt", full),
             write(tmp_path / "short.txt", {name: values[:short] for name, values in full.items()})]
    code, out, err = run(capsys, SIZING, *(files[::-1] if swapped else files), tmp_path / "report.json")
    assert code == 2
    assert f"{short} clocks are too few" in err
    assert "PASS" not in out and "FAIL" not in out


def test_records_that_start_on_different_clocks_fail(tmp_path, capsys):
    late = loop(1025)
    late = {name: values[1:] for name, values in late.items()}
    code, _, err = run(capsys, SIZING, write(tmp_path / "run.txt", loop(1024)), write(tmp_path / "late.txt", late),
                       tmp_path / "report.json")
    assert code == 2
    assert "not on the same clock" in err


def test_noisy_run_fails(tmp_path, capsys):
    clocks = 1024
    report = tmp_path / "report.json"
    noisy = loop(clocks, first=np.random.default_rng(11).normal(0, 1e-3, clocks))
    code, out, err = run(capsys, SIZING, write(tmp_path / "run.txt", noisy),
                         write(tmp_path / "reference.txt", loop(clocks)), report)
    assert code == 1, err
    assert out.splitlines()[-1] == "residuals: FAIL"
    found = json.loads(report.read_text())
    assert found["difference_v2"] == pytest.approx(found["run"]["inband_v2"] - found["reference"]["inband_v2"])
    assert found["pass"] is False


def test_command_line_errors_exit_non_zero(tmp_path, capsys):
    samples = write(tmp_path / "run.txt", loop(1024))
    code, out, err = run(capsys, SIZING, tmp_path / "absent.txt", samples, tmp_path / "report.json")
    assert code == 2
    assert "absent.txt: missing" in err
    assert "PASS" not in out

    code, _, err = run(capsys, SIZING, samples, samples, tmp_path / "report.json", "--clocks", 1025)
    assert code == 2
    assert "fewer than the 1025" in err

    code, _, err = run(capsys, SIZING, samples, samples)
    assert code == 2
    assert "must be a .json file" in err
