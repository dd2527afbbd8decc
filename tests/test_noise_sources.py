import copy
import json
import math

import numpy as np
import pytest

from meshsizer import kit
from meshsizer.dsm import noise_sequence
from meshsizer.netlist import render
from meshsizer.size import noise_sources

BENCH = {"clocks": 4096, "period_s": 1 / 1.024e6, "band_hz": 4e3}
CAPACITORS = {"capacitance_f": {"cs1": 560e-15, "cs2": 420e-15, "cdac2": 140e-15}, "coefficients": {"a1": 1 / 6}}
FREQUENCY = np.geomspace(10, 1e7, 121)


def point(name="tt_3.3V_27C", process="tt", temp=27, cap="typ", white=8.4e-16, corner=100e3, gm=83e-6, cin=132e-15):
    return {"name": name, "corner": process, "process": process, "vdd": 3.3, "temp_c": temp, "cap": cap,
            "gm_input_s": gm, "cin_input_f": cin, "frequency_hz": FREQUENCY.tolist(),
            "density_v2_hz": (white * (1 + corner / FREQUENCY)).tolist()}


def design_with(tmp_path, old, new):
    text = open("design/dsm2.toml").read()
    assert old in text
    (tmp_path / "design.toml").write_text(text.replace(old, new))
    return tmp_path / "design.toml"


def test_points_are_every_corner_of_the_sndr_rows():
    plan = noise_sources.read_plan("design/dsm2.toml")
    names = {point["name"] for point in plan["points"]}
    # sndr_corners: five corners at 3.0 and 3.6 V, -40 and 125 C; sndr_typ and sndr_mc: tt at 3.3 V, 27 C
    assert len(names) == 21 and "tt_3.3V_27C" in names and "fs_3.6V_-40C" in names
    slow = next(point for point in plan["points"] if point["name"] == "ss_3V_125C")
    assert (slow["process"], slow["cap"]) == ("ss", "bcs")


@pytest.mark.parametrize("old, new, match", [
    ("ktc_int2 = 1902}", "ktc_int2 = 1901}", "share a seed"),
    (", ktc_int2 = 1902}", "}", "exactly"),
    ("ktc_int2 = 1902}", "ktc_int2 = true}", "not a whole number"),
    ('figure = "sndr.sndr_db"', 'figure = "sndr.snr_db"', "no row"),
])
def test_garbled_plan_fails(tmp_path, old, new, match):
    with pytest.raises(noise_sources.NoiseSourceError, match=match):
        noise_sources.read_plan(design_with(tmp_path, old, new))


def test_terms_against_hand_calculation():
    terms = noise_sources.terms_at(point(), CAPACITORS, BENCH, 1e6)
    kt = 1.380649e-23 * 300.15
    assert terms["ktc_int1"] == pytest.approx(4 * kt / 560e-15)
    assert terms["ktc_int2"] == pytest.approx(4 * kt * 560e-15 / 420e-15**2 * 36)
    # the white floor at 1 MHz is 8.4e-16 (1 + 0.1)
    white = 8.4e-16 * 1.1
    assert terms["white_v2_hz"] == pytest.approx(white, rel=1e-3)
    assert terms["ota_thermal"] == pytest.approx(white * 83e-6 / (4 * (560e-15 + 132e-15)), rel=1e-3)
    # flicker above the floor, 8.4e-16 (1e5 / f - 0.1), in bins 1 to 16 of 250 Hz
    bins = np.arange(1, 17) * 250
    assert terms["ota_flicker"] == pytest.approx(np.sum(8.4e-16 * (1e5 / bins - 0.1)) * 250, rel=2e-3)


def test_hot_slow_mim_corner_raises_ktc():
    typical = noise_sources.terms_at(point(), CAPACITORS, BENCH, 1e6)
    slow = noise_sources.terms_at(point(temp=125, cap="bcs"), CAPACITORS, BENCH, 1e6)
    scale = kit.mim_density("typ") / kit.mim_density("bcs")
    assert slow["ktc_int1"] / typical["ktc_int1"] == pytest.approx(398.15 / 300.15 * scale)


@pytest.mark.parametrize("order", [1, -1])
def test_envelope_takes_the_largest_in_either_order(order):
    quiet = {**point("a", white=8e-16, corner=50e3), "white_hz": 1e6}
    loud = {**point("b", white=9e-16, corner=80e3, cin=140e-15), "white_hz": 1e6}
    points = [quiet, loud][::order]
    for entry in points:
        entry["terms"] = noise_sources.terms_at(entry, CAPACITORS, BENCH, 1e6)
    (top,) = noise_sources.envelope(points)
    assert top["ota_flicker"]["point"] == top["ota_thermal"]["point"] == top["ota_white"]["point"] == "b"
    assert top["ota_thermal"]["cin_f"] == 140e-15


def test_envelope_keeps_temperatures_apart():
    cold, hot = {**point("c", temp=-40), "white_hz": 1e6}, {**point("h", temp=125, white=1.4e-15), "white_hz": 1e6}
    for entry in (cold, hot):
        entry["terms"] = noise_sources.terms_at(entry, CAPACITORS, BENCH, 1e6)
    assert [entry["temp_c"] for entry in noise_sources.envelope([hot, cold])] == [-40, 125]


@pytest.mark.parametrize("change, match", [
    (lambda p: p.update(density_v2_hz=p["density_v2_hz"][:-1]), "two equal columns"),
    (lambda p: p["density_v2_hz"].__setitem__(3, float("nan")), "not finite"),
    (lambda p: p["density_v2_hz"].__setitem__(3, -1e-16), "not finite and positive"),
    (lambda p: p.update(frequency_hz=p["frequency_hz"][::-1]), "not rising"),
    (lambda p: p.pop("gm_input_s"), "gm_input_s"),
])
def test_garbled_noise_input_fails(change, match):
    garbled = copy.deepcopy(point())
    change(garbled)
    with pytest.raises(noise_sources.NoiseSourceError, match=match):
        noise_sources.terms_at(garbled, CAPACITORS, BENCH, 1e6)


def test_built_sources_match_the_noise_budget(build_file):
    sources = json.loads(build_file("sizing/noise_sources.json").read_text())
    budget = json.loads(build_file("sizing/noise_budget.json").read_text())
    typical = next(point for point in sources["points"] if point["name"] == "tt_3.3V_27C")
    booked = next(point for point in budget["points"] if point["name"] == "typical")
    # the budget's in-band thermal term is the sampled variance over the oversampling ratio of 128
    assert typical["terms"]["white_v2_hz"] == pytest.approx(booked["white_v2_hz"], rel=1e-6)
    osr = 128
    cs1 = json.loads(build_file("sizing/capacitors.json").read_text())["capacitance_f"]["cs1"]
    assert typical["terms"]["ktc_int1"] / osr == pytest.approx(4 * 1.380649e-23 * 300.15 / cs1 / osr)
    assert set(sources["sequences"]) == {"white", "ktc_int2", "ota_flicker"}
    for name, sequence in sources["sequences"].items():
        assert len(sequence) == sources["clocks"], name


def test_added_sources_hold_the_sum_of_their_powers(build_file):
    # white and flicker share their phases a quarter turn apart; int2's kT/C adds its own
    sources = json.loads(build_file("sizing/noise_sources.json").read_text())
    white, flicker = (np.array(sources["sequences"][name]) for name in ("white", "ota_flicker"))
    rate = 1 / sources["period_s"]
    power = [noise_sequence.band_power(sequence, rate, 100, 4e3) for sequence in (white, 3e-3 * flicker, white + 3e-3 * flicker)]
    assert power[2] == pytest.approx(power[0] + power[1], rel=1e-9)


def test_sndr_deck_ramps_the_sequences_away_from_the_clock_corners(build_file, tmp_path):
    noise = render.read_noise(build_file("sizing/noise_sources.json"))
    deck = tmp_path / "sndr.sp"
    render.bench("sndr", build_file("sizing/dsm2.json"), deck, noise=noise, run_clocks=6, warmup=2)
    text = deck.read_text()
    assert "Vinp inp_signal 0 sin(" in text and "Bnoisep inp inp_signal V = 0.5 * v(noise)" in text
    clock = next(line for line in text.splitlines() if line.startswith("Vclk"))
    repeat = float(clock.split("r=")[1])
    period = noise["period_s"]
    corners = [float(value) for value in clock[clock.index("(") + 1:clock.index(")")].split()[0::2]]
    # the clock's corners within one period, from its repeat point on
    phases = sorted({(corner - repeat) % period for corner in corners})
    for name in ("white", "ktc_int2", "ota_flicker"):
        values = [item for item in text.split(f"Vnoise_{name} noise_{name} 0 pwl(")[1].split(")")[0].split() if item != "+"]
        times = [float(value) for value in values[0::2]]
        assert len(times) == 1 + 2 * (2 + 6 + 1)
        for clock_index, (start, end) in enumerate(zip(times[1::2], times[2::2]), start=1):
            assert start == pytest.approx(clock_index * period + 5 * period / 16, abs=1e-18)
            assert end == pytest.approx(clock_index * period + 7 * period / 16, abs=1e-18)
        # every ramp corner lies at least 60 ns from every clock corner
        for time in times[1:]:
            phase = (time - repeat) % period
            assert min(min(abs(phase - other), period - abs(phase - other)) for other in phases) > 60e-9, (name, time)


def test_garbled_noise_file_fails(tmp_path):
    (tmp_path / "noise.json").write_text('{"sequences": {}')
    with pytest.raises(render.NetlistError, match="not valid JSON"):
        render.read_noise(tmp_path / "noise.json")
