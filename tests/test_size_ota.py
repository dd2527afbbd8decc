import math

import pytest

from meshsizer import spec
from meshsizer.size import ota

DESIGN = spec.load("design/dsm2.toml")


def test_tail_from_slewing_and_settling_by_hand():
    # 1.0 V step, 1.5 pF, beta 0.6, gm/ID 15, 0.74 of the current at the slow bias
    budget = 0.85 * 0.5 / 1.024e6 - 14e-9
    linear = 2 / (15 * 0.6)
    slewing = (1.0 - linear) * 1.5e-12 / 0.74
    settling = 2 * 1.5e-12 * math.log(linear / 1e-3) / (0.6 * 15 * 0.74)
    tail, terms = ota.settling_tail(DESIGN, 15, 0.6)
    assert terms["step_v"] == pytest.approx(1.0)
    assert tail == pytest.approx((slewing + settling) / budget, rel=1e-9)
    assert 8e-6 < tail < 12e-6


def test_full_scale_step_sets_the_tail():
    # a smaller step must ask for less tail current, so the step is not ignored
    smaller = {**DESIGN, "references": {"vrefp": 1.875, "vrefn": 1.125}}
    assert ota.settling_tail(smaller, 15, 0.6)[0] < ota.settling_tail(DESIGN, 15, 0.6)[0]


def test_fingers_are_whole_10nm():
    count, total = ota.fingers(13.737, 5.0)
    assert count == 3
    assert round(total / count * 100) == pytest.approx(total / count * 100, abs=1e-9)
    assert ota.fingers(0.2, 5.0) == (1, 0.3)


def test_sizing_meets_its_own_targets(sizing):
    assert sizing["predicted"]["gain_db"] >= DESIGN["int1"]["min_gain_db"] + DESIGN["int1"]["gain_margin_db"]
    assert sizing["operating_point"]["pair_gate_area_um2"] >= DESIGN["int1"]["gate_area_um2"] - 1e-6
    for device in sizing["devices"]:
        assert device["w_um"] / device["ng"] >= 0.3


def test_unknown_kit_fails(tmp_path):
    text = open("design/dsm2.toml").read().replace('name = "ihp-sg13g2"', 'name = "nokit"')
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.load(tmp_path / "design.toml")


def test_garbled_design_fails(tmp_path):
    (tmp_path / "design.toml").write_text("[clock\nfrequency_hz = ")
    with pytest.raises(spec.SpecError, match="TOML"):
        spec.load(tmp_path / "design.toml")
    with pytest.raises(spec.SpecError, match="missing"):
        spec.load(tmp_path / "absent.toml")
