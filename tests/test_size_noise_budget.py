import json
import math

import numpy as np
import pytest

from meshsizer import spec
from meshsizer.dsm import fft, model
from meshsizer.size import noise_budget

DESIGN = spec.load("design/dsm2.toml")
COEFFICIENTS = {"a1": 1 / 6, "b1": 1.0, "a2": 1 / 8, "b2": 1 / 3}
BOLTZMANN = 1.380649e-23


def flat_point(name="flat", temp_c=27.0, cap="typ", rows=None, white=1e-15, flicker=0.0):
    """A noise point with a spectrum of white plus flicker / f."""
    frequency = np.geomspace(10, 1e7, 121)
    return {
        "name": name, "corner": "tt", "process": "tt", "vdd": 3.3, "temp_c": temp_c, "cap": cap,
        "rows": rows if rows is not None else {"sndr_stretch": 80},
        "gm_input_s": 80e-6, "cin_input_f": 100e-15,
        "frequency_hz": frequency.tolist(), "density_v2_hz": (white + flicker / frequency).tolist(),
    }


def test_terms_by_hand():
    point = flat_point(white=1e-15, flicker=1e-11)
    parts = noise_budget.terms(DESIGN, COEFFICIENTS, point, 1e-12, 4e-10)
    kt = BOLTZMANN * 300.15
    assert parts["ktc_int1"] == pytest.approx(4 * kt / (1e-12 * 128), rel=1e-9, abs=0)
    # the white floor is read at 1 MHz, where the flicker part adds 1e-17
    white = 1e-15 + 1e-11 / 1e6
    assert parts["ota_thermal"] == pytest.approx(white * 80e-6 / (4 * 1.1e-12) / 128, rel=1e-6, abs=0)
    assert parts["ota_flicker"] == pytest.approx(1e-11 * math.log(4e3 / 125) - 1e-17 * (4e3 - 125), rel=1e-3, abs=0)
    # int2 with 3 and 1 units against 4 of Cs1, through (pi/OSR)^2/3/a1^2
    cs2, cdac2 = 0.75e-12, 0.25e-12
    assert parts["ktc_int2"] == pytest.approx(4 * kt * (cs2 + cdac2) / cs2**2 / 128 * (math.pi / 128) ** 2 / 3 * 36, rel=1e-9, abs=0)
    assert parts["quantization"] == 4e-10


def test_low_mim_corner_raises_ktc():
    typical = noise_budget.terms(DESIGN, COEFFICIENTS, flat_point(cap="typ"), 1e-12, 0)
    low = noise_budget.terms(DESIGN, COEFFICIENTS, flat_point(cap="bcs"), 1e-12, 0)
    assert low["ktc_int1"] == pytest.approx(typical["ktc_int1"] / 0.9, rel=1e-9, abs=0)


def test_required_snr_takes_the_highest_row():
    assert noise_budget.required_snr(DESIGN, flat_point(rows={"a": 70, "b": 80})) == 80 + DESIGN["noise"]["margin_db"]
    assert noise_budget.required_snr(DESIGN, flat_point(rows={"b": 80, "a": 70})) == 80 + DESIGN["noise"]["margin_db"]
    assert noise_budget.required_snr(DESIGN, flat_point(rows={})) is None


def test_smallest_cs1_is_set_by_the_worse_point_in_either_order():
    cool, hot = flat_point("cool", temp_c=27), flat_point("hot", temp_c=125)
    first = noise_budget.smallest_cs1(DESIGN, COEFFICIENTS, [cool, hot], 2e-10)
    second = noise_budget.smallest_cs1(DESIGN, COEFFICIENTS, [hot, cool], 2e-10)
    assert first == second
    assert first[1] == "hot"
    needed = 80 + DESIGN["noise"]["margin_db"]
    assert noise_budget.snr(DESIGN, COEFFICIENTS, hot, first[0], 2e-10) == pytest.approx(needed, abs=1e-6)
    assert noise_budget.snr(DESIGN, COEFFICIENTS, hot, first[0] * 0.99, 2e-10) < needed


def test_unreachable_target_fails():
    # quantization noise alone at 80 dB leaves nothing for the circuit
    with pytest.raises(noise_budget.BudgetError, match="under the"):
        noise_budget.smallest_cs1(DESIGN, COEFFICIENTS, [flat_point()], 0.125 / 1e8)


def test_points_without_rows_fail():
    with pytest.raises(noise_budget.BudgetError, match="no noise point"):
        noise_budget.smallest_cs1(DESIGN, COEFFICIENTS, [flat_point(rows={})], 1e-10)


def test_band_outside_the_spectrum_fails():
    point = flat_point()
    point["frequency_hz"] = point["frequency_hz"][60:]
    point["density_v2_hz"] = point["density_v2_hz"][60:]
    with pytest.raises(noise_budget.BudgetError, match="outside"):
        noise_budget.terms(DESIGN, COEFFICIENTS, point, 1e-12, 0)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(noise_budget.BudgetError, match="missing"):
        noise_budget.read_inputs("design/dsm2.toml", tmp_path / "model.json", tmp_path / "noise.json")
    (tmp_path / "model.json").write_text('{"coefficients": ')
    with pytest.raises(noise_budget.BudgetError, match="JSON"):
        noise_budget.read_inputs("design/dsm2.toml", tmp_path / "model.json", tmp_path / "noise.json")
    text = open("design/dsm2.toml").read().replace("margin_db = 1.0\n", "")
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(noise_budget.BudgetError, match="margin_db"):
        noise_budget.read_inputs(tmp_path / "design.toml", tmp_path / "model.json", tmp_path / "noise.json")


def test_white_noise_against_the_behavioural_model():
    # A second estimate of the budget: the model's loop with the same white input noise over
    # three 16384-clock records, against the budget's quantization plus white terms.
    point = flat_point(white=0.0)
    point["density_v2_hz"] = [1e-30] * len(point["frequency_hz"])
    in_band = 1.5e-9
    rows, noise = [], []
    for phase in range(3):
        loop = model.Loop(a1=1 / 6, a2=1 / 8, b2=1 / 3, noise_rms=math.sqrt(in_band * 128), seed=11 + phase)
        u = model.tone(16384, 29, 0.5, 512, 2 * math.pi * phase / 3)
        bits = model.second_order(u, loop)[512:]
        rows.append(fft.sndr(bits, 29, 4e3, 1.024e6)["sndr_db"])
        noise.append(0.125 / 10 ** (rows[-1] / 10))
    quiet = noise_budget.quantization(DESIGN, COEFFICIENTS)["power_v2"]
    predicted = 10 * math.log10(0.125 / (quiet + in_band))
    measured = 10 * math.log10(0.125 / np.mean(noise))
    assert measured == pytest.approx(predicted, abs=1.0)


def test_built_budget_holds_its_rows(capacitors):
    for row in capacitors["budget"]:
        if row["required_db"] is not None:
            assert row["snr_db"] >= row["required_db"] - 1e-6, row["name"]
    assert json.dumps(capacitors["budget"])
