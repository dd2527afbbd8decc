import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meshsizer import kit
from meshsizer.gmid import lookup
from meshsizer.size import bias_corners

DESIGN = Path("design/dsm2.toml")
SHORT = Path("signoff/dsm2.limits.toml")
FULL = Path("signoff/dsm2_full.limits.toml")
SETTINGS = {
    "reference_current_a": 1e-6,
    "reference_length_um": 4.0,
    "reference_gm_id": 15.0,
    "multiplier_ratio": 4.0,
    "vds_v": 1.0,
    "sum_weight_step": 0.05,
}


# square-law stub
SPEED = {"tt": 1.0, "ss": 0.85, "ff": 1.15}
SHIFT = {"tt": 0.0, "ss": 0.05, "ff": -0.05}
SHEET = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


class SquareLaw:
    """An NMOS without body effect whose mobility goes as T^-1.5 and whose threshold falls 1.5 mV/K."""

    def __init__(self, vsb_max=1.0):
        self.axes = [np.array([-40.0, 27.0, 125.0]), np.array([4.0]), np.array([1.0]), np.array([0.0, vsb_max])]

    def beta(self, corner, temp):
        return 200e-6 * SPEED[corner] * ((temp + 273.15) / 300.15) ** -1.5

    def vth(self, corner, temp):
        return 0.6 + SHIFT[corner] - 1.5e-3 * (temp - 27)

    def at_id_w(self, quantity, id_w, corner, temp, l_um, vds, vsb=0.0):
        assert quantity == "vgs"
        return self.vth(corner, temp) + math.sqrt(2 * id_w * l_um / self.beta(corner, temp))

    def at_gm_id(self, quantity, gm_id, corner, temp, l_um, vds, vsb=0.0):
        assert quantity == "id_w"
        return self.beta(corner, temp) * (2 / gm_id) ** 2 / (2 * l_um)


def scale(res, temp):
    return SHEET[res] * (1 + 2e-4 * (temp - 27))


def point(process, temp, res, kind="signoff"):
    return {"process": process, "temp": temp, "res": res, "kind": kind}


def test_square_law_by_hand():
    stub = SquareLaw()
    points = [point("tt", 27, "typ"), point("tt", -40, "typ"), point("tt", 125, "typ"),
              point("ss", 125, "bcs"), point("ff", -40, "wcs"), point("ss", -40, "wcs", "crossing")]
    result = bias_corners.predict(stub, SETTINGS, points, scale)
    cgm = [entry["ratio"] for entry in result["references"]["cgm"]["ratios"]]
    vgs = [entry["ratio"] for entry in result["references"]["vgs"]["ratios"]]

    # beta multiplier: I = 2 L (1 - 1/sqrt(K))^2 / (beta W R^2)
    for entry, ratio in zip(points, cgm):
        expected = stub.beta("tt", 27) / stub.beta(entry["process"], entry["temp"]) / scale(entry["res"], entry["temp"]) ** 2
        assert ratio == pytest.approx(expected, rel=0.01)

    # VGS over R: I R = vth + sqrt(2 I L / (beta W)), a quadratic in sqrt(I)
    width = 1e-6 * 2 * 4.0 / (stub.beta("tt", 27) * (2 / 15) ** 2)
    resistor = (stub.vth("tt", 27) + 2 / 15) / 1e-6
    for entry, ratio in zip(points, vgs):
        r = resistor * scale(entry["res"], entry["temp"])
        a = math.sqrt(2 * 4.0 / (stub.beta(entry["process"], entry["temp"]) * width))
        root = (a + math.sqrt(a**2 + 4 * r * stub.vth(entry["process"], entry["temp"]))) / (2 * r)
        assert ratio == pytest.approx(root**2 / 1e-6, rel=0.01)

    assert cgm[0] == vgs[0] == 1.0
    assert cgm[2] > 1 > cgm[1]
    assert vgs[2] < 1 < vgs[1]


def test_source_drop_past_the_table_fails():
    with pytest.raises(bias_corners.BiasError, match="VSB"):
        bias_corners.predict(SquareLaw(vsb_max=0.01), SETTINGS, [point("tt", 27, "typ")], scale)


# picking
def test_lowest_and_highest_in_both_orders():
    points = ["a", "b", "c"]
    assert bias_corners.lowest([1.2, 0.8, 1.1], points) == {"ratio": 0.8, "point": "b"}
    assert bias_corners.highest([1.2, 0.8, 1.1], points) == {"ratio": 1.2, "point": "a"}
    assert bias_corners.lowest([1.1, 1.2, 0.8], points) == {"ratio": 0.8, "point": "c"}
    assert bias_corners.highest([0.8, 1.1, 1.2], points) == {"ratio": 1.2, "point": "c"}


def test_choose_least_spread():
    assert bias_corners.choose({"cgm": {"spread": 1.5}, "vgs": {"spread": 1.2}, "sum": {"spread": 1.3}}) == "vgs"
    assert bias_corners.choose({"cgm": {"spread": 1.2}, "vgs": {"spread": 1.5}, "sum": {"spread": 1.3}}) == "cgm"
    assert bias_corners.choose({"cgm": {"spread": 1.4}, "vgs": {"spread": 1.4}, "sum": {"spread": 1.5}}) == "cgm"
    assert bias_corners.choose({"cgm": {"spread": 1.4}, "vgs": {"spread": 1.4 - 1e-12}, "sum": {"spread": 1.5}}) == "vgs"


def test_sum_weight_balances_the_two():
    assert bias_corners.best_weight([1.0, 0.8, 1.25], [1.0, 1.25, 0.8], 0.05) == pytest.approx(0.5)
    assert bias_corners.best_weight([1.0, 1.0], [1.0, 1.5], 0.25) == 1.0
    assert bias_corners.weights(0.3) == [0.0, 0.3, 0.6, 0.9, 1.0]


# inputs
def changed(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def test_points_of_both_forms_and_crossings():
    _, settings, points = bias_corners.read_inputs(DESIGN, (SHORT, FULL))
    keys = [(entry["process"], entry["temp"], entry["res"]) for entry in points]
    assert len(keys) == len(set(keys)) == 21
    assert keys[0] == ("tt", 27, "typ")
    assert ("ff", 125, "wcs") in keys and ("sf", 125, "typ") in keys
    crossings = [key for key, entry in zip(keys, points) if entry["kind"] == "crossing"]
    assert sorted(crossings) == sorted((p, t, r) for p, r in (("ss", "wcs"), ("ff", "bcs")) for t in (-40, 27, 125))


@pytest.mark.parametrize("old, new, key", [
    ("reference_current_a = 1e-6", 'reference_current_a = "1e-6"', "bias.reference_current_a"),
    ("reference_length_um = 4.0", "reference_length_um = 0", "bias.reference_length_um"),
    ("reference_current_a = 1e-6", "reference_current_a = -1e-6", "bias.reference_current_a"),
    ("multiplier_ratio = 4", "multiplier_ratio = 1", "bias.multiplier_ratio"),
    ("sum_weight_step = 0.05", "sum_weight_step = 0.6", "bias.sum_weight_step"),
    ("vds_v = 1.0", "", "bias.vds_v"),
    ("vds_v = 1.0", "vds_v = 1.0\nreference_curent_a = 1e-6", "bias.reference_curent_a"),
    ('{corner = "ss", res = "wcs"}', '{corner = "FF", res = "wcs"}', r"bias.crossings\[0\].corner"),
    ('{corner = "ff", res = "bcs"}', '{corner = "ff", res = "xyz"}', r"bias.crossings\[1\].res"),
    ('name = "ihp-sg13g2"', 'name = "nokit"', "kit.name 'nokit'"),
])
def test_bad_design_names_file_and_key(tmp_path, old, new, key):
    path = changed(tmp_path, old, new)
    with pytest.raises(bias_corners.BiasError, match=key) as error:
        bias_corners.read_inputs(path, (SHORT, FULL))
    assert str(path) in str(error.value)


def test_bad_limits_name_the_file(tmp_path):
    with pytest.raises(bias_corners.BiasError, match="absent.toml are missing"):
        bias_corners.read_inputs(DESIGN, (SHORT, tmp_path / "absent.toml"))
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = ")
    with pytest.raises(bias_corners.BiasError, match="garbled.toml are not valid TOML"):
        bias_corners.read_inputs(DESIGN, (tmp_path / "garbled.toml", FULL))
    (tmp_path / "upper.toml").write_text(SHORT.read_text().replace('process = "ff"', 'process = "FF"'))
    with pytest.raises(bias_corners.BiasError, match="upper.toml: corner ff: process 'FF'"):
        bias_corners.read_inputs(DESIGN, (tmp_path / "upper.toml", FULL))


def test_command_line_errors_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bias_corners", str(tmp_path / "absent.toml"), str(SHORT), str(FULL),
                                      "build/gmid", str(tmp_path / "out.json")])
    with pytest.raises(SystemExit, match="bias corners: design targets .*absent.toml are missing"):
        bias_corners.main()


def test_rppd_from_the_kit():
    assert [kit.rppd_sheet(res) for res in ("typ", "bcs", "wcs")] == [260.0, 234.0, 286.0]
    assert kit.rppd_temperature() == pytest.approx((170e-6, 0.4e-6))
    assert kit.rppd_sheet_at(127, "typ") == pytest.approx(260 * (1 + 170e-6 * 100 + 0.4e-6 * 100**2))
    scale = bias_corners.resistor_scale("ihp-sg13g2")
    assert scale("wcs", 27) == pytest.approx(286 / 260)
    assert scale("typ", 125) > 1 > scale("typ", -40)
    with pytest.raises(kit.KitError, match="typ, bcs or wcs"):
        kit.rppd_sheet("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.rppd_sheet("typ", "nokit")


# real tables
def test_beta_multiplier_on_the_tables(tables):
    table = lookup.load(tables, "sg13_hv_nmos")
    _, settings, _ = bias_corners.read_inputs(DESIGN, (SHORT, FULL))
    points = [point("tt", 27, "typ"), point("ff", -40, "wcs"), point("ss", 125, "bcs")]
    result = bias_corners.predict(table, settings, points, bias_corners.resistor_scale("ihp-sg13g2"))
    typical, fast_cold, slow_hot = (entry["ratio"] for entry in result["references"]["cgm"]["ratios"])
    assert typical == pytest.approx(1.0, abs=1e-9)
    assert fast_cold < 1 < slow_hot
