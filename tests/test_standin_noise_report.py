import math

import numpy as np
import pytest

from meshsizer.standin import noise_report

BENCH = {"clocks": 4096, "period_s": 1 / 1.024e6, "signal_bin": 3, "amplitude_v": 0.25, "band_hz": 4e3,
         "clock_hz": 1.024e6}


def cases(*points):
    return {"analysis": {"settings": "cheap"}, "points": dict(points)}


def test_points_pair_by_corner_supply_and_temperature():
    found = noise_report.pairs(cases(
        ("ss_noise", {"corner": "ss", "temp": 125, "vdd": 3.0, "noise": True}),
        ("tt", {"corner": "tt", "temp": 27, "vdd": 3.3}),
        ("sample_1", {"corner": "tt", "temp": 27, "vdd": 3.3, "seed": 1}),
        ("ss", {"corner": "ss", "temp": 125, "vdd": 3.0}),
        ("tt_noise", {"corner": "tt", "temp": 27, "vdd": 3.3, "noise": True}),
    ))
    assert found == [("ss", "ss_noise"), ("tt", "tt_noise")]


def test_noise_point_without_a_twin_fails():
    with pytest.raises(noise_report.NoiseReportError, match="no point without noise"):
        noise_report.pairs(cases(("ff_noise", {"corner": "ff", "temp": -40, "vdd": 3.6, "noise": True}),
                                 ("ff", {"corner": "ff", "temp": -40, "vdd": 3.0})))
    with pytest.raises(noise_report.NoiseReportError, match="no point carries"):
        noise_report.pairs(cases(("tt", {"corner": "tt", "temp": 27, "vdd": 3.3})))


def test_combined_ratio_against_hand_calculation():
    # two equal noises lose 3.01 dB; 80 dB beside 90 dB loses 0.41 dB, in either order
    assert noise_report.combined(80.0, 80.0) == pytest.approx(80 - 10 * math.log10(2))
    assert noise_report.combined(80.0, 90.0) == pytest.approx(noise_report.combined(90.0, 80.0))
    assert noise_report.combined(80.0, 90.0) == pytest.approx(79.586, abs=1e-3)


def test_rest_takes_a_part_from_the_total():
    # 80 dB in all, of which a part at 83 dB: the rest is 10 log10 of 1 / (1e-8 - 10^-8.3)
    assert noise_report.rest(80.0, 83.0) == pytest.approx(-10 * math.log10(1e-8 - 10**-8.3))
    assert noise_report.rest(noise_report.combined(80.0, 83.0), 83.0) == pytest.approx(80.0)
    assert noise_report.rest(83.0, 80.0) is None


def write_record(path, noise, clocks=4096, column=None):
    times = (np.arange(clocks) + 33) * BENCH["period_s"] - 2e-8
    u = 2 * BENCH["amplitude_v"] * np.sin(2 * np.pi * 3 / (4096 * BENCH["period_s"]) * times) + noise
    rows = column if column is not None else [f"{t:.10e} {x:.10e} 0 0 1" for t, x in zip(times, u)]
    path.write_text("time u v1 v2 y\n" + "\n".join(rows) + "\n")


def test_played_noise_is_the_input_less_its_sine(tmp_path):
    noise = 1e-5 * np.cos(np.arange(4096) * 0.7)
    write_record(tmp_path / "samples.txt", noise)
    _, played = noise_report.played_noise(tmp_path / "samples.txt", BENCH)
    assert np.max(np.abs(played - noise)) < 1e-10


def test_short_or_garbled_record_fails(tmp_path):
    write_record(tmp_path / "short.txt", np.zeros(4095), clocks=4095)
    with pytest.raises(noise_report.NoiseReportError, match="not 4096"):
        noise_report.played_noise(tmp_path / "short.txt", BENCH)
    write_record(tmp_path / "garbled.txt", 0.0, column=["1e-6 x 0 0 1"] * 4096)
    with pytest.raises(noise_report.NoiseReportError, match="cannot be read"):
        noise_report.played_noise(tmp_path / "garbled.txt", BENCH)
    with pytest.raises(noise_report.NoiseReportError, match="cannot be read"):
        noise_report.played_noise(tmp_path / "none.txt", BENCH)


def test_table_of_a_pair_and_of_a_point_not_run(tmp_path):
    points = cases(("tt", {"corner": "tt", "temp": 27, "vdd": 3.3}),
                   ("tt_noise", {"corner": "tt", "temp": 27, "vdd": 3.3, "noise": True}),
                   ("ss", {"corner": "ss", "temp": 125, "vdd": 3.0}),
                   ("ss_noise", {"corner": "ss", "temp": 125, "vdd": 3.0, "noise": True}))
    folder = tmp_path / "analysis" / "limited" / "tt_noise.cheap"
    folder.mkdir(parents=True)
    noise = 1e-5 * np.cos(np.arange(4096) * 2 * np.pi * 7 / 4096)
    write_record(folder / "sndr_samples.txt", noise)
    report = {"points": [{"point": "tt", "copy": {"sndr_db": 82.0}}, {"point": "tt_noise", "copy": {"sndr_db": 80.0}},
                         {"point": "ss", "copy": {"sndr_db": 84.0}}, {"point": "ss_noise", "error": "not run"}]}
    budget = {"budget": [{"corner": "tt", "temp_c": 27, "snr_db": 81.0, "terms_v2": {"ktc_int1": 2e-10, "quantization": 4e-10}}]}
    result = noise_report.build(points, report, BENCH, budget, tmp_path)
    typical, slow = result["rows"]
    # a tone of 1e-5 at bin 7 holds 5e-11 V^2, and beside a 0.25 V sine at bin 3 it reads 20 log10(0.5 / 1e-5)
    assert typical["played_band_v2"] == pytest.approx(5e-11, rel=1e-3)
    assert typical["input_snr_db"] == pytest.approx(20 * math.log10(0.5 / 1e-5), abs=0.2)
    assert typical["expected_db"] == pytest.approx(noise_report.combined(82.0, typical["input_snr_db"]))
    assert typical["budget_db"] == 81.0 and typical["budget_noise_v2"] == 2e-10
    assert slow["with_db"] is None and "budget_db" not in slow
    table = noise_report.markdown(result, "report.json", tmp_path)
    assert "| tt_noise | tt | 27 | 3.3 | 82.00 | 80.00 |" in table and "| ss_noise | ss | 125 | 3.0 | 84.00 | not run |" in table
