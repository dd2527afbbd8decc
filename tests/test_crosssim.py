import pytest

from meshsizer.check import crosssim

SMALL_SIGNAL = {"gm_s", "ugf_hz", "gain_db", "input_noise_low_v2_hz", "input_noise_high_v2_hz", "current_a"}


def test_ota_predictions_hold_against_ngspice(sizing_path, netlist_path, tmp_path):
    rows = crosssim.check_small_signal(sizing_path, netlist_path, tmp_path)
    assert {row["figure"] for row in rows} == SMALL_SIGNAL
    for row in rows:
        assert row["pass"], row


def test_ota2_predictions_hold_against_ngspice(build_file, tmp_path):
    rows = crosssim.check_small_signal(build_file("sizing/ota2.json"), build_file("netlist/ota2.spice"), tmp_path)
    assert {row["figure"] for row in rows} == SMALL_SIGNAL
    for row in rows:
        assert row["pass"], row


def test_ratio_limit_both_sides():
    assert crosssim.compare("gm_s", 1.29, 1.0)["pass"]
    assert not crosssim.compare("gm_s", 1.31, 1.0)["pass"]
    assert crosssim.compare("gm_s", 0.71, 1.0)["pass"]
    assert not crosssim.compare("gm_s", 0.69, 1.0)["pass"]


def test_gain_limit_both_sides():
    assert crosssim.compare("gain_db", 80.0, 82.99)["pass"]
    assert not crosssim.compare("gain_db", 80.0, 83.01)["pass"]
    assert not crosssim.compare("gain_db", 83.01, 80.0)["pass"]


def test_missing_or_garbled_simulation_fails():
    assert not crosssim.compare("gm_s", 1e-4, None)["pass"]
    assert not crosssim.compare("gm_s", 1e-4, float("nan"))["pass"]
    assert not crosssim.compare("gm_s", 1e-4, 0.0)["pass"]
    predicted = {"gm_s": 1e-4, "ugf_hz": 1e7, "gain_db": 90, "input_noise_low_hz": 1e3, "input_noise_low_v2_hz": 3e-14,
                 "input_noise_high_hz": 1e6, "input_noise_high_v2_hz": 8e-16, "current_a": 18e-6}
    rows = crosssim.rows_for_ota({"predicted": predicted}, {"ugf_hz": 1e7})
    assert [row["pass"] for row in rows] == [False, True, False, False, False, False]
    # a spectrum that ends below the high frequency holds only the low row
    spectrum = ([10.0, 1e5], [3e-13, 3e-15])
    rows = crosssim.rows_for_ota({"predicted": predicted}, {"ugf_hz": 1e7, "input_noise": spectrum, "idd_ua": 18.0})
    assert [row["pass"] for row in rows] == [False, True, False, True, False, True]


@pytest.mark.parametrize("simulated_ua, passed", [(18 / 1.29, True), (18 / 1.31, False), (18 / 0.71, True), (18 / 0.69, False)])
def test_current_row_limit_both_sides(simulated_ua, passed):
    # the bench prints microamperes, the sizing holds amperes
    predicted = {"gm_s": 1e-4, "ugf_hz": 1e7, "gain_db": 90, "input_noise_low_hz": 1e3, "input_noise_low_v2_hz": 3e-14,
                 "input_noise_high_hz": 1e6, "input_noise_high_v2_hz": 8e-16, "current_a": 18e-6}
    row = crosssim.rows_for_ota({"predicted": predicted}, {"idd_ua": simulated_ua})[-1]
    assert row["figure"] == "current_a" and row["pass"] is passed


def test_noise_density_read_in_its_logarithm():
    # 1/f from 3e-13 at 10 Hz: 3e-15 at 1 kHz, halfway in the logarithm
    assert crosssim.density_at(([10.0, 1e5], [3e-13, 3e-17]), 1e3) == pytest.approx(3e-15)
    assert crosssim.density_at(([10.0, 1e5], [3e-13, -3e-17]), 1e3) is None
    assert crosssim.density_at(([10.0], [3e-13]), 10.0) is None


@pytest.mark.parametrize("factor, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_noise_rows_limit_both_sides(factor, passed):
    predicted = {"gm_s": 1e-4, "ugf_hz": 1e7, "gain_db": 90, "input_noise_low_hz": 1e3, "input_noise_low_v2_hz": 3e-14 * factor,
                 "input_noise_high_hz": 1e6, "input_noise_high_v2_hz": 8e-16, "current_a": 18e-6}
    spectrum = ([1e2, 1e3, 1e6, 1e7], [3e-13, 3e-14, 8e-16, 8e-16])
    rows = crosssim.rows_for_ota({"predicted": predicted}, {"input_noise": spectrum})
    assert rows[3]["pass"] is passed and rows[4]["pass"]


def test_sizing_without_predictions_fails(sizing_path, netlist_path, tmp_path):
    text = sizing_path.read_text().replace('"predicted"', '"unpredicted"')
    (tmp_path / "ota.json").write_text(text)
    with pytest.raises(crosssim.CrossSimError, match="predicted"):
        crosssim.check_ota(tmp_path / "ota.json", netlist_path, tmp_path)
