import json
import re
import tomllib
from pathlib import Path

import pytest

from meshsizer import ngspice
from meshsizer.size import ota_range

ROOT = Path(__file__).resolve().parent.parent
DESIGN_TEXT = (ROOT / "design" / "dsm2.toml").read_text()
PLAN = tomllib.loads(DESIGN_TEXT)["ota_range"]
TT = {"corner": "tt", "vdd": 3.3, "temp_c": 27, "res": "typ"}


# design files
def toml(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml(item)}" for key, item in value.items()) + "}"
    return repr(value)


def design(folder, text=DESIGN_TEXT, **changes):
    """The design with [ota_range] keys changed, and dropped where the value is None."""
    table = {key: value for key, value in {**PLAN, **changes}.items() if value is not None}
    rest = re.sub(r"^\[ota_range\]\n.*?(?=^\[)", "", text, flags=re.S | re.M)
    path = Path(folder) / "design.toml"
    path.write_text(rest + "\n[ota_range]\n" + "".join(f"{key} = {toml(value)}\n" for key, value in table.items()))
    return path


def point(**changes):
    return {**TT, **changes}


def test_design_plan_is_read():
    plan = ota_range.read_plan(ROOT / "design" / "dsm2.toml")
    assert plan["steps"] == 100
    assert [entry["name"] for entry in plan["points"]] == [
        "ss_3V_-40C_wcs", "ss_3V_125C_bcs", "ff_3V_-40C_wcs", "ff_3V_125C_bcs",
        "sf_3V_-40C_typ", "sf_3V_125C_typ", "fs_3V_-40C_typ", "fs_3V_125C_typ", "tt_3.3V_27C_typ"]


def test_rewritten_design_reads_the_same(tmp_path):
    assert ota_range.read_plan(design(tmp_path)) == ota_range.read_plan(ROOT / "design" / "dsm2.toml")


@pytest.mark.parametrize("key, value", [
    ("drop_db", 0), ("drop_db", -6), ("drop_db", "6"), ("drop_db", True), ("drop_db", float("nan")),
    ("span_v", 0.0), ("span_v", -2.0), ("span_v", float("inf")),
    ("step_v", 0), ("step_v", "0.02"),
])
def test_bad_plan_number_fails(tmp_path, key, value):
    with pytest.raises(ota_range.OtaRangeError, match=f"ota_range.{key} must be a positive number"):
        ota_range.read_plan(design(tmp_path, **{key: value}))


@pytest.mark.parametrize("span, step", [(2.0, 2.0), (2.0, 2.5)])
def test_step_not_under_the_span_fails(tmp_path, span, step):
    with pytest.raises(ota_range.OtaRangeError, match="step_v must be less than"):
        ota_range.read_plan(design(tmp_path, span_v=span, step_v=step))


@pytest.mark.parametrize("span, step", [(2.0, 0.03), (2.0, 0.3), (1.01, 0.02)])
def test_span_off_the_step_grid_fails(tmp_path, span, step):
    with pytest.raises(ota_range.OtaRangeError, match="whole number of ota_range.step_v"):
        ota_range.read_plan(design(tmp_path, span_v=span, step_v=step))


def test_span_on_the_step_grid_passes(tmp_path):
    # 0.1 does not divide 0.3 exactly in binary, so the grid check must allow for rounding
    plan = ota_range.read_plan(design(tmp_path, span_v=0.3, step_v=0.1))
    assert plan["steps"] == 3
    assert ota_range.grid(plan) == pytest.approx([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3], abs=1e-12)
    assert ota_range.grid(plan)[3] == 0.0


def test_unknown_plan_key_fails(tmp_path):
    with pytest.raises(ota_range.OtaRangeError, match="ota_range.drop_dB is not a key"):
        ota_range.read_plan(design(tmp_path, drop_dB=6))


@pytest.mark.parametrize("key", ["drop_db", "span_v", "step_v", "points"])
def test_missing_plan_key_fails(tmp_path, key):
    with pytest.raises(ota_range.OtaRangeError, match=f"no ota_range.{key}"):
        ota_range.read_plan(design(tmp_path, **{key: None}))


def test_missing_or_garbled_design_fails(tmp_path):
    with pytest.raises(ota_range.OtaRangeError, match="missing"):
        ota_range.read_plan(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[ota_range\ndrop_db = ")
    with pytest.raises(ota_range.OtaRangeError, match="TOML"):
        ota_range.read_plan(tmp_path / "garbled.toml")
    text = DESIGN_TEXT.replace('name = "ihp-sg13g2"', 'name = "nokit"')
    with pytest.raises(ota_range.OtaRangeError, match="nokit"):
        ota_range.read_plan(design(tmp_path, text=text))


@pytest.mark.parametrize("vdd, temp_c", [(3.0, -40), (3.6, 125), (3.3, 27)])
def test_point_at_the_design_limits_passes(tmp_path, vdd, temp_c):
    plan = ota_range.read_plan(design(tmp_path, points=[point(vdd=vdd, temp_c=temp_c)]))
    assert plan["points"][0]["name"] == f"tt_{vdd:g}V_{temp_c:g}C_typ"


@pytest.mark.parametrize("key, value", [("vdd", 2.99), ("vdd", 3.61), ("temp_c", -40.1), ("temp_c", 125.1)])
def test_point_past_the_design_limits_fails(tmp_path, key, value):
    with pytest.raises(ota_range.OtaRangeError, match=rf"points\[0\]\.{key} = {value} lies outside"):
        ota_range.read_plan(design(tmp_path, points=[point(**{key: value})]))


@pytest.mark.parametrize("bad, message", [
    ({"corner": "nokit"}, "corner 'nokit' is not a process corner"),
    ({"res": "nokit"}, "res 'nokit' is not an rppd corner"),
    ({"vdd": "3.3"}, "vdd must be a number"),
    ({"temp_c": True}, "temp_c must be a number"),
])
def test_bad_point_fails(tmp_path, bad, message):
    with pytest.raises(ota_range.OtaRangeError, match=rf"points\[1\]\.{message}"):
        ota_range.read_plan(design(tmp_path, points=[point(), point(**bad)]))


@pytest.mark.parametrize("points", [
    [], "tt", [{"corner": "tt", "vdd": 3.3, "temp_c": 27}], [{**TT, "cap": "typ"}], [TT, TT],
])
def test_garbled_point_list_fails(tmp_path, points):
    with pytest.raises(ota_range.OtaRangeError, match="ota_range.points"):
        ota_range.read_plan(design(tmp_path, points=points))


# built inputs
@pytest.fixture
def sizing_with(tmp_path, sizing):
    def write(**changes):
        path = tmp_path / "ota.json"
        path.write_text(json.dumps({**sizing, **changes}))
        return path
    return write


def test_sizing_is_read(sizing_with, sizing):
    ports = list(reversed(sizing["ports"]))
    assert ota_range.read_sizing(sizing_with(ports=ports))["ports"] == ports


@pytest.mark.parametrize("ports", [
    ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC"],
    ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBN", "VBP"],
    ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBP"],
    ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "vbn"],
    ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", 5],
    "VDD VSS INP INN OUTP OUTN CMC VBN",
    None,
])
def test_sizing_with_wrong_ports_fails(sizing_with, ports):
    with pytest.raises(ota_range.OtaRangeError, match="are not the OTA's VDD VSS INP INN OUTP OUTN CMC VBN"):
        ota_range.read_sizing(sizing_with(ports=ports))


@pytest.mark.parametrize("key, value", [
    ("ibias_a", 0), ("ibias_a", -5e-7), ("vcm_v", "1.5"), ("load_cap_f", True), ("load_cap_f", None),
])
def test_sizing_with_bad_bias_fails(sizing_with, sizing, key, value):
    bias = {**sizing["bias"], key: value}
    with pytest.raises(ota_range.OtaRangeError, match="bias must give a positive"):
        ota_range.read_sizing(sizing_with(bias=bias))


def test_sizing_without_bias_fails(sizing_with):
    with pytest.raises(ota_range.OtaRangeError, match="bias must give a positive"):
        ota_range.read_sizing(sizing_with(bias=None))


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(ota_range.OtaRangeError, match="missing"):
        ota_range.read_sizing(tmp_path / "absent.json")


def test_missing_netlist_fails(tmp_path, sizing_path, build_file):
    plan = ota_range.read_plan(design(tmp_path, points=[TT]))
    with pytest.raises(ota_range.OtaRangeError, match="cell netlist .*absent.spice is missing"):
        ota_range.build(plan, sizing_path, tmp_path / "absent.spice", build_file("sizing/bias_corners.json"),
                        tmp_path / "runs", jobs=1)
    assert not (tmp_path / "runs").exists()


# bias ratios
TT_POINT = {"process": "tt", "temp": 27, "res": "typ"}
SS = {"process": "ss", "temp": -40, "res": "wcs"}
SS_RUN = {"name": "ss", **TT, "corner": "ss", "temp_c": -40, "res": "wcs"}


def corners(ratios, points=(TT_POINT, SS), chosen="sum"):
    records = [{**point, "ratio": ratio} for point, ratio in zip(points, ratios)]
    return {"typical": TT_POINT, "points": list(points), "chosen": chosen, "references": {"sum": {"ratios": records}}}


def ratio_from(tmp_path, data, run=SS_RUN):
    path = tmp_path / "bias_corners.json"
    path.write_text(json.dumps(data))
    return ota_range.read_bias(path, [run])[1][run["name"]]


def test_bias_ratio_is_found(tmp_path):
    assert ratio_from(tmp_path, corners([1.0, 0.9])) == 0.9
    assert ratio_from(tmp_path, corners([1.0, 0.9], points=[TT_POINT, {**SS, "temp": -40.0}])) == 0.9
    assert ratio_from(tmp_path, corners([1.0, 0.9]), {"name": "tt", **TT}) == 1.0


@pytest.mark.parametrize("process, temp_c, res", [("ss", -40, "typ"), ("ss", 125, "wcs"), ("ss", -40.001, "wcs"), ("ff", -40, "wcs")])
def test_bias_point_missing_fails(tmp_path, process, temp_c, res):
    run = {"name": "run", **TT, "corner": process, "temp_c": temp_c, "res": res}
    with pytest.raises(ota_range.OtaRangeError, match=f"sum has no ratio at {process}, {temp_c} C, rppd {res}"):
        ratio_from(tmp_path, corners([1.0, 0.9]), run)


@pytest.mark.parametrize("ratio", [0, -0.9, "0.9", None, True])
def test_bias_ratio_not_positive_fails(tmp_path, ratio):
    with pytest.raises(ota_range.OtaRangeError, match="the ratio of sum at ss, -40 C, rppd wcs must be a positive number"):
        ratio_from(tmp_path, corners([1.0, ratio]))


@pytest.mark.parametrize("data, message", [
    (corners([1.0, 0.9], chosen="nokit"), "chosen reference 'nokit' has no prediction"),
    (corners([1.0, 0.9], chosen=["sum"]), "has no prediction"),
    ({**corners([1.0, 0.9]), "references": ["sum"]}, "has no prediction"),
    ({**corners([1.0, 0.9]), "references": {"sum": {"ratios": {"ss": 0.9}}}}, "references.sum.ratios must be a list"),
    ({**corners([1.0, 0.9]), "references": {"sum": {"ratios": [0.9, 1.0]}}}, "sum has no ratio at ss"),
])
def test_garbled_bias_corners_fail(tmp_path, data, message):
    with pytest.raises(ota_range.OtaRangeError, match=message):
        ratio_from(tmp_path, data)


def test_bias_file_is_read(build_file):
    plan = ota_range.read_plan(ROOT / "design" / "dsm2.toml")
    reference, ratios = ota_range.read_bias(build_file("sizing/bias_corners.json"), plan["points"])
    built = json.loads(build_file("sizing/ota_range.json").read_text())
    assert reference == built["bias_reference"]
    assert ratios["tt_3.3V_27C_typ"] == 1.0
    assert ratios == {entry["name"]: entry["bias_ratio"] for entry in built["points"]}


def test_bias_file_faults_fail(tmp_path):
    points = [SS_RUN]
    with pytest.raises(ota_range.OtaRangeError, match="missing"):
        ota_range.read_bias(tmp_path / "absent.json", points)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"chosen": "sum", "points": [')
    with pytest.raises(ota_range.OtaRangeError, match="not valid JSON"):
        ota_range.read_bias(garbled, points)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"typical": TT_POINT, "chosen": "sum", "points": []}))
    with pytest.raises(ota_range.OtaRangeError, match="has no 'references'"):
        ota_range.read_bias(partial, points)
    other = tmp_path / "other.json"
    other.write_text(json.dumps(corners([1.0, 0.9], points=[TT_POINT, {**SS, "temp": 125}])))
    with pytest.raises(ota_range.OtaRangeError, match=re.escape(f"{other}: sum has no ratio at ss, -40 C")):
        ota_range.read_bias(other, points)


# sweep lines
def sweep_text(rows):
    lines = ["Note: No compatibility mode selected!", "Doing analysis at TEMP = 27.000000"]
    for d, vout_diff, vout_cm, gain in rows:
        lines += [f"range_point {d:g} {vout_diff:.6g} {vout_cm:.6g} {gain:.6g}", "No. of Data Rows : 1"]
    return "\n".join(lines) + "\n"


def flat(steps=5, step=0.1, gain=90.0, vout_cm=1.5):
    return [(index * step, index * step, vout_cm, gain) for index in range(-steps, steps + 1)]


def changed(rows, d, gain=None, vout_diff=None, vout_cm=None):
    return [(row[0], row[1] if vout_diff is None else vout_diff, row[2] if vout_cm is None else vout_cm,
             row[3] if gain is None else gain) if abs(row[0] - d) < 1e-9 else row for row in rows]


def test_sweep_is_read():
    text = sweep_text(flat(steps=2)).replace("range_point 0 0 ", "range_point 0 2.22045E-16 ")
    rows = ota_range.read_sweep(text, [-0.2, -0.1, 0.0, 0.1, 0.2])
    assert [row[0] for row in rows] == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert rows[2] == (0.0, 2.22045e-16, 1.5, 90.0)


@pytest.mark.parametrize("forced", [[-0.1, 0.0, 0.1, 0.2], [-0.2, -0.1, 0.0, 0.1, 0.2, 0.3]])
def test_sweep_with_wrong_line_count_fails(forced):
    with pytest.raises(ota_range.OtaRangeError, match=f"5 range_point lines were printed, {len(forced)} expected"):
        ota_range.read_sweep(sweep_text(flat(steps=2)), forced)


@pytest.mark.parametrize("line", [
    "range_point 0 0 1.5", "range_point 0 0 1.5 90 1", "range_point 0 abc 1.5 90", "range_point 0 0 nan 90",
    "range_point 0 0 1.5 -inf", "range_point",
])
def test_unreadable_sweep_line_fails(line):
    text = sweep_text(flat(steps=1)).replace("range_point 0 0 1.5 90", line)
    with pytest.raises(ota_range.OtaRangeError, match="cannot read the line"):
        ota_range.read_sweep(text, [-0.1, 0.0, 0.1])


def test_sweep_d_within_print_rounding_passes():
    text = sweep_text(changed(flat(steps=1), 0.1, vout_diff=0.1)).replace("range_point 0.1 ", "range_point 0.1000005 ")
    assert ota_range.read_sweep(text, [-0.1, 0.0, 0.1])[2][0] == 0.1000005


@pytest.mark.parametrize("old, new", [
    ("range_point 0.1 ", "range_point 0.100002 "),
    ("range_point 0 ", "range_point 1e-8 "),
    ("range_point -0.1 ", "range_point 0.1 "),
])
def test_sweep_d_mismatch_fails(old, new):
    text = sweep_text(flat(steps=1)).replace(old, new)
    with pytest.raises(ota_range.OtaRangeError, match="where .* V was due"):
        ota_range.read_sweep(text, [-0.1, 0.0, 0.1])


# edges of the curve
def test_flat_curve_reaches_the_sweep_ends():
    assert ota_range.edges(flat(), 6.0) == (90.0, {"negative": 0.5, "positive": 0.5})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("gain, reach", [(84.0, 0.5), (84.001, 0.5), (83.999, 0.2)])
def test_drop_edge(sign, gain, reach):
    # 6 dB under the 90 dB peak is still inside, anything under it is out
    side, other = ("positive", "negative") if sign > 0 else ("negative", "positive")
    found = ota_range.edges(changed(flat(), sign * 0.3, gain=gain), 6.0)[1]
    assert found[side] == pytest.approx(reach)
    assert found[other] == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("error, reach", [(0.0159, 0.5), (-0.0159, 0.5), (0.0161, 0.2), (-0.0161, 0.2)])
def test_follow_edge(sign, error, reach):
    # at 0.3 V the output may miss by 5 % of it and the 1 mV floor, 16 mV, on either side of d
    side = "positive" if sign > 0 else "negative"
    rows = changed(flat(), sign * 0.3, vout_diff=sign * 0.3 + error)
    assert ota_range.edges(rows, 6.0)[1][side] == pytest.approx(reach)


@pytest.mark.parametrize("vout_diff, inside", [(0.00099, True), (-0.00099, True), (0.00101, False), (-0.00101, False)])
def test_follow_floor_at_zero(vout_diff, inside):
    rows = changed(flat(), 0.0, vout_diff=vout_diff)
    if inside:
        assert ota_range.edges(rows, 6.0)[1] == {"negative": 0.5, "positive": 0.5}
    else:
        with pytest.raises(ota_range.OtaRangeError, match="no point lies inside"):
            ota_range.edges(rows, 6.0)


@pytest.mark.parametrize("low, high", [(-0.2, 0.4), (-0.4, 0.2)])
def test_asymmetric_sides(low, high):
    rows = changed(changed(flat(), low, gain=70.0), high, gain=70.0)
    peak, reach = ota_range.edges(rows, 6.0)
    assert reach == pytest.approx({"negative": -low - 0.1, "positive": high - 0.1})
    assert ota_range.edges(list(reversed(rows)), 6.0) == (peak, reach)


def test_recovery_past_the_edge_does_not_count():
    rows = changed(changed(flat(), 0.2, gain=70.0), -0.2, vout_diff=0.0)
    assert ota_range.edges(rows, 6.0)[1] == pytest.approx({"negative": 0.1, "positive": 0.1})


def test_edge_next_to_zero_gives_no_reach():
    rows = changed(flat(), 0.1, gain=70.0)
    assert ota_range.edges(rows, 6.0)[1] == pytest.approx({"negative": 0.5, "positive": 0.0})


def test_peak_off_zero_sets_the_floor():
    rows = changed(flat(), 0.4, gain=96.5)
    with pytest.raises(ota_range.OtaRangeError, match="at d = 0 the gain is 90.0 dB against a peak of 96.5 dB"):
        ota_range.edges(rows, 6.0)
    assert ota_range.edges(changed(flat(), 0.4, gain=95.9), 6.0)[0] == 95.9


def test_sweep_without_zero_fails():
    rows = [(d + 0.05, vout, cm, gain) for d, vout, cm, gain in flat()]
    with pytest.raises(ota_range.OtaRangeError, match="does not pass through d = 0"):
        ota_range.edges(rows, 6.0)


# worst point
@pytest.mark.parametrize("ranges, name", [
    ([1.24, 1.36, 1.38], "a"), ([1.38, 1.36, 1.24], "c"), ([1.36, 1.24, 1.38], "b"), ([1.3, 1.3, 1.4], "a"),
])
def test_worst_is_the_least_range(ranges, name):
    points = [{"name": label, "range_v": value} for label, value in zip("abc", ranges)]
    assert ota_range.worst(points)["name"] == name


def test_no_points_fail():
    with pytest.raises(ota_range.OtaRangeError, match="no points were measured"):
        ota_range.worst([])


# measure() on printed lines, without ngspice
@pytest.fixture
def printed(monkeypatch):
    decks = []

    def use(rows):
        def run(text, folder, name):
            decks.append(text)
            return sweep_text(rows)
        monkeypatch.setattr(ngspice, "run", run)
        return decks
    return use


def job(sizing, sizing_path, netlist_path, folder, ratio=1.0, corner_point=None):
    plan = {"drop_db": 6.0, "span_v": 0.5, "step_v": 0.1, "steps": 5}
    where = corner_point or point()
    return (plan, {"name": "here", **where}, sizing, str(sizing_path), str(netlist_path), ratio, str(folder))


def test_deck_takes_the_point_and_scaled_bias(printed, sizing, sizing_path, netlist_path, tmp_path):
    decks = printed(flat())
    corner = point(corner="ss", vdd=3.0, temp_c=-40, res="wcs")
    result = ota_range.measure(job(sizing, sizing_path, netlist_path, tmp_path, 0.8, corner))
    assert result["ibias_a"] == pytest.approx(sizing["bias"]["ibias_a"] * 0.8, rel=1e-12)
    deck = decks[0]
    assert "mos_ss" in deck and ".temp -40\n" in deck
    parameters = dict(word.split("=") for word in re.search(r"^\.param (.*)$", deck, re.M).group(1).split())
    assert float(parameters["vdd"]) == 3.0
    assert float(parameters["ibias"]) == pytest.approx(sizing["bias"]["ibias_a"] * 0.8, rel=1e-12)
    assert "let index = -5\n" in deck and "let d = index * 0.1\n" in deck
    assert "Xdut vdd vss inp inn outp outn cmc vbn ota\n" in deck


@pytest.mark.parametrize("vout_cm", [1.5 + 0.0499, 1.5 - 0.0499])
def test_common_mode_just_inside_passes(printed, sizing, sizing_path, netlist_path, tmp_path, vout_cm):
    printed(changed(flat(), 0.0, vout_cm=vout_cm))
    result = ota_range.measure(job(sizing, sizing_path, netlist_path, tmp_path))
    assert result["vout_cm_v"] == pytest.approx(vout_cm)
    assert result["range_v"] == pytest.approx(0.5) and result["reaches_span"]


@pytest.mark.parametrize("vout_cm", [1.5 + 0.0501, 1.5 - 0.0501])
def test_common_mode_just_past_fails(printed, sizing, sizing_path, netlist_path, tmp_path, vout_cm):
    printed(changed(flat(), 0.0, vout_cm=vout_cm))
    with pytest.raises(ota_range.OtaRangeError, match=r"^here \(.*ota_range.log\): the output common mode .* 50 mV off VCM"):
        ota_range.measure(job(sizing, sizing_path, netlist_path, tmp_path))


@pytest.mark.parametrize("low, high", [(-0.2, 0.4), (-0.4, 0.2)])
def test_range_is_the_lesser_side(printed, sizing, sizing_path, netlist_path, tmp_path, low, high):
    printed(changed(changed(flat(), low, gain=70.0), high, gain=70.0))
    result = ota_range.measure(job(sizing, sizing_path, netlist_path, tmp_path))
    assert result["edges_v"] == pytest.approx({"negative": -low - 0.1, "positive": high - 0.1})
    assert result["range_v"] == pytest.approx(0.1)
    assert not result["reaches_span"]


def test_short_sweep_names_the_point(printed, sizing, sizing_path, netlist_path, tmp_path):
    printed(flat(steps=4))
    with pytest.raises(ota_range.OtaRangeError, match=r"^here \(.*\): 9 range_point lines were printed, 11 expected"):
        ota_range.measure(job(sizing, sizing_path, netlist_path, tmp_path))


# built result
def test_built_range_is_the_worst_point(build_file):
    built = json.loads(build_file("sizing/ota_range.json").read_text())
    plan = ota_range.read_plan(ROOT / "design" / "dsm2.toml")
    assert sorted(entry["name"] for entry in built["points"]) == sorted(entry["name"] for entry in plan["points"])
    least = min(built["points"], key=lambda entry: entry["range_v"])
    assert built["worst"] == {"point": least["name"], "range_v": least["range_v"]}
    assert built["range_v"] == least["range_v"]
    for entry in built["points"]:
        assert entry["range_v"] == min(entry["edges_v"].values())


def test_built_edges_follow_from_the_logs(build_file):
    # the logs of the make run give back the edges that were written
    built = json.loads(build_file("sizing/ota_range.json").read_text())
    plan = ota_range.read_plan(ROOT / "design" / "dsm2.toml")
    for entry in built["points"]:
        text = build_file(f"runs/ota_range/{entry['name']}/ota_range.log").read_text()
        peak, reach = ota_range.edges(ota_range.read_sweep(text, ota_range.grid(plan)), plan["drop_db"])
        assert peak == entry["peak_gain_db"]
        assert reach == entry["edges_v"]


# range at tt against the cascode margins
CASCODES = {"positive": (("pcascode", "OUTP"), ("ncascode", "OUTN")),
            "negative": (("pcascode", "OUTN"), ("ncascode", "OUTP"))}


@pytest.fixture(scope="module")
def measured(tmp_path_factory, sizing_path, netlist_path, build_file):
    folder = tmp_path_factory.mktemp("ota_range")
    plan = ota_range.read_plan(design(folder, span_v=2.0, step_v=0.1, points=[TT]))
    return ota_range.build(plan, sizing_path, netlist_path, build_file("sizing/bias_corners.json"), folder / "runs", jobs=1)


@pytest.fixture(scope="module")
def margins(measured, tmp_path_factory, sizing_path, netlist_path):
    """Saturation margin |vds| - |vdsat| of each output cascode from an op of the same bench, at d = 0
    and at each measured edge."""
    sizing = ota_range.read_sizing(sizing_path)
    models = {device["name"]: device["model"] for device in sizing["devices"]}
    devices = {side: [next(device["name"] for device in sizing["devices"]
                           if device["role"] == role and device["drain"] == drain) for role, drain in pairs]
               for side, pairs in CASCODES.items()}
    edge = measured["points"][0]["edges_v"]
    forced = {"zero": 0.0, "positive": edge["positive"], "negative": -edge["negative"]}

    entry = measured["points"][0]
    text = ota_range.deck(entry, sizing, sizing_path, netlist_path, entry["ibias_a"], {"steps": 1, "step_v": 0.1})
    lines = [text[:text.index(".control")] + ".control", "set num_threads=1"]
    for label, d in forced.items():
        lines += [f"alter vshiftp dc = {d / 2}", f"alter vshiftn dc = {-d / 2}", "op",
                  f"let vout_diff_{label} = v(outp) - v(outn)", f"print vout_diff_{label}"]
        for name in devices["positive"] + devices["negative"]:
            instance = f"@n.xdut.x{name.lower()}.n{models[name]}"
            lines += [f"let margin_{name.lower()}_{label} = abs({instance}[vds]) - abs({instance}[vdss])",
                      f"print margin_{name.lower()}_{label}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    folder = tmp_path_factory.mktemp("ota_range_op")
    figures = ngspice.figures(ngspice.run("\n".join(lines) + "\n", folder, name="ota_range_op"))
    return devices, forced, {label: {name: figures[f"margin_{name.lower()}_{label}"] for name in sum(devices.values(), [])}
                             for label in forced}, {label: figures[f"vout_diff_{label}"] for label in forced}


def test_range_against_cascode_margins(measured, margins):
    # Each output moves by d/2 into its cascode, so the hand edge is twice the least margin on its side.
    devices, _, margin, _ = margins
    entry = measured["points"][0]
    hand = {side: 2 * min(margin["zero"][name] for name in names) for side, names in devices.items()}
    for side in devices:
        assert 0.65 <= entry["edges_v"][side] / hand[side] <= 1.35
    assert 0.65 <= measured["range_v"] / min(hand.values()) <= 1.35
    assert not entry["reaches_span"]


def test_each_edge_is_set_by_its_own_side(margins):
    # at +edge the cascode that the hand estimate picked for that side must hold the least margin of
    # the four, while the other side's margins grow
    devices, forced, margin, vout_diff = margins
    for side, other in (("positive", "negative"), ("negative", "positive")):
        assert vout_diff[side] == pytest.approx(forced[side], abs=0.01)
        expected = min(devices[side], key=lambda name: margin["zero"][name])
        assert min(margin[side], key=margin[side].get) == expected
        assert margin[side][expected] < 0.5 * margin["zero"][expected]
        for name in devices[other]:
            assert margin[side][name] > margin["zero"][name]
