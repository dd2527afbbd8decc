import json
import math

import pytest

from meshsizer.size import ota_noise


def plan_with(tmp_path, old, new):
    text = open("design/dsm2.toml").read()
    assert old in text
    (tmp_path / "design.toml").write_text(text.replace(old, new))
    return tmp_path / "design.toml"


def test_points_take_their_corner_from_the_specification():
    points = {point["name"]: point for point in ota_noise.read_plan("design/dsm2.toml")["points"]}
    assert (points["slow_hot"]["process"], points["slow_hot"]["vdd"], points["slow_hot"]["temp_c"], points["slow_hot"]["cap"]) == ("ss", 3.0, 125, "bcs")
    assert points["typical"]["rows"] == {"sndr_typ": 70, "sndr_stretch": 80}
    assert points["typical_hot"]["temp_c"] == 125 and points["typical_hot"]["rows"] == {}


def test_unknown_corner_fails(tmp_path):
    path = plan_with(tmp_path, 'corner = "ss"', 'corner = "slow"')
    with pytest.raises(ota_noise.OtaNoiseError, match="corner slow"):
        ota_noise.read_plan(path)


def test_row_without_a_minimum_fails(tmp_path):
    path = plan_with(tmp_path, 'rows = ["sndr_corners"]}', 'rows = ["supply_current"]}')
    with pytest.raises(ota_noise.OtaNoiseError, match="no minimum"):
        ota_noise.read_plan(path)


def test_point_without_rows_key_fails(tmp_path):
    path = plan_with(tmp_path, ', rows = []}', '}')
    with pytest.raises(ota_noise.OtaNoiseError, match="has no rows"):
        ota_noise.read_plan(path)


def test_built_spectra_are_balanced_and_finite():
    data = json.loads(open("build/sizing/ota_noise.json").read())
    assert len(data["points"]) == 4
    for point in data["points"]:
        assert abs(point["vout_diff_v"]) < 0.01
        assert all(math.isfinite(value) and value > 0 for value in point["density_v2_hz"])
        # flicker falls with frequency up to the white floor
        assert point["density_v2_hz"][0] > 10 * point["density_v2_hz"][-40]


def test_flicker_shares_are_of_power():
    # the summary prints rms volts: 3 and 4 share 9 and 16 of 25
    text = ("onoise_total_n.xdut.xm1.nsg13_hv_pmos_flicker = 3.0\n"
            "onoise_total_n.xdut.xm3.nsg13_hv_nmos_flicker = 4.0\n"
            "onoise_total_n.xdut.xm3.nsg13_hv_nmos = 4.1\n")
    assert ota_noise.flicker_shares(text) == {"xm1": pytest.approx(0.36), "xm3": pytest.approx(0.64)}


def test_summary_without_flicker_fails():
    with pytest.raises(ota_noise.OtaNoiseError, match="no in-band flicker"):
        ota_noise.flicker_shares("onoise_total = 0.19\n")
