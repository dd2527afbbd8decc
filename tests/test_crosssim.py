import pytest

from meshsizer.check import crosssim


def test_ota_predictions_hold_against_ngspice(sizing_path, netlist_path, tmp_path):
    rows = crosssim.check_ota(sizing_path, netlist_path, tmp_path)
    assert {row["figure"] for row in rows} == {"gm_s", "ugf_hz", "gain_db"}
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
    rows = crosssim.rows_for_ota({"predicted": {"gm_s": 1e-4, "ugf_hz": 1e7, "gain_db": 90}}, {"ugf_hz": 1e7})
    assert [row["pass"] for row in rows] == [False, True, False]


def test_sizing_without_predictions_fails(sizing_path, netlist_path, tmp_path):
    text = sizing_path.read_text().replace('"predicted"', '"unpredicted"')
    (tmp_path / "ota.json").write_text(text)
    with pytest.raises(crosssim.CrossSimError, match="predicted"):
        crosssim.check_ota(tmp_path / "ota.json", netlist_path, tmp_path)
