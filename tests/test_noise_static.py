import copy

import pytest

from meshsizer.check import crosssim, noise_static
from meshsizer.netlist import render


@pytest.fixture(scope="module")
def noise(build_file):
    return render.read_noise(build_file("sizing/noise_sources.json"))


@pytest.mark.parametrize("ratio, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_tolerance_both_sides(ratio, passed):
    assert noise_static.compare("signal", ratio * 1e-10, 1e-10)["pass"] is passed


@pytest.mark.parametrize("transient, simulated", [(1e-10, None), (1e-10, float("nan")), (1e-10, 0.0), (float("inf"), 1e-10)])
def test_missing_or_garbled_figure_fails(transient, simulated):
    assert not noise_static.compare("signal", transient, simulated)["pass"]


def test_samples_missing_short_or_garbled_fail(tmp_path):
    with pytest.raises(noise_static.StaticError, match="not written"):
        noise_static.read_samples(tmp_path / "none.txt", 8)
    path = tmp_path / "samples.txt"
    path.write_text("time out played\n" + "\n".join(f"{k} 0.1 0.2" for k in range(7)) + "\n")
    with pytest.raises(noise_static.StaticError, match="not 8 finite rows"):
        noise_static.read_samples(path, 8)
    path.write_text("time out played\n" + "\n".join(f"{k} 0.1" for k in range(8)) + "\n")
    with pytest.raises(noise_static.StaticError):
        noise_static.read_samples(path, 8)
    path.write_text("time out played\n" + "\n".join(f"{k} 0.1 x" for k in range(8)) + "\n")
    with pytest.raises(noise_static.StaticError, match="cannot be read"):
        noise_static.read_samples(path, 8)


def test_envelope_naming_a_missing_point_fails(noise):
    garbled = copy.deepcopy(noise)
    garbled["envelope"][0]["ota_flicker"]["point"] = "nokit_point"
    with pytest.raises(noise_static.StaticError, match="nokit_point"):
        noise_static.points_of(garbled)


def test_points_are_typical_and_each_temperature(noise):
    points = noise_static.points_of(noise)
    assert [point["temp_c"] for point in points] == [-40, 27, 125]
    assert points[1]["name"] == "tt_3.3V_27C"


def test_sources_hold_against_noise_at_every_temperature(build_file, tmp_path):
    results, folded = noise_static.check(build_file("sizing/noise_sources.json"), build_file("sizing/ota.json"),
                                         build_file("netlist/ota.spice"), tmp_path)
    assert noise_static.report(results, folded, tmp_path / "report.json")
    # the fold is a cross-simulation row, held to |ratio - 1| <= 0.3
    assert folded["point"] == "tt_3.3V_27C" and folded["figure"] == "sampled_thermal_v2"
    assert abs(folded["error"]) <= crosssim.RATIO_LIMIT
    for result in results:
        for row in result["rows"]:
            # the transient follows the played sequence to well inside the tolerance
            assert row["transient_v2"] == pytest.approx(row["played_v2"], rel=0.02)


def test_sources_off_by_a_little_fail(noise, build_file, tmp_path):
    # flicker power 1.3 times and white power half of what .noise gives, at tt only; the signal band
    # reads 2.8 % low for a sum over bins, so 1.3 lands near 1.26
    wrong = copy.deepcopy(noise)
    for entry in wrong["envelope"]:
        entry["ota_flicker"]["value"] *= 1.3
        entry["ota_white"]["value"] *= 0.5
    typical = next(point for point in wrong["points"] if point["name"] == "tt_3.3V_27C")
    result = noise_static.simulate((wrong, typical, build_file("sizing/ota.json"), build_file("netlist/ota.spice"), tmp_path))
    rows = {row["band"]: row for row in result["rows"]}
    assert not rows["signal"]["pass"] and rows["signal"]["ratio"] == pytest.approx(1.26, rel=0.03)
    # the white band holds some flicker noise too, so it falls by less than half
    assert not rows["white"]["pass"] and 0.5 < rows["white"]["ratio"] < 0.7
