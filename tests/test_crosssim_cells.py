import json

import pytest

from meshsizer.check import crosssim

TYPICAL = "tt_27C_3.3V"
CLKGEN_FIGURES = {"gap_12_ns": 1.3, "delay_1_ns": 0.65, "loss_2_ns": 3.5}
CLKGEN_PREDICTED = {"gap_s": 1.3e-9, "delay_s": 0.65e-9, "loss_s": 3.5e-9}


# comparator rows
def test_comp_ratio_just_past_each_side():
    for predicted, passed in ((1.29e-9, True), (1.31e-9, False), (0.71e-9, True), (0.69e-9, False)):
        rows = crosssim.rows_for_comp({"decision_s": predicted}, {"decision_ns": 1.0})
        assert [row["figure"] for row in rows] == ["decision_s"]
        assert rows[0]["pass"] is passed, predicted
        assert rows[0]["simulated"] == pytest.approx(1e-9, rel=1e-12, abs=0)


def test_comp_without_its_figure_fails():
    for figures in ({}, {"decision_pos_ns": 1.0}, {"decision_ns": float("nan")}, {"decision_ns": 0.0}):
        assert not crosssim.rows_for_comp({"decision_s": 1e-9}, figures)[0]["pass"], figures


def test_comp_prediction_without_its_figure_fails():
    with pytest.raises(crosssim.CrossSimError, match="decision_s"):
        crosssim.rows_for_comp({"tau_s": 3e-11}, {"decision_ns": 1.0})


# clock generator rows
def test_clkgen_rows_pass_on_equal_figures():
    rows = crosssim.rows_for_clkgen(CLKGEN_PREDICTED, CLKGEN_FIGURES)
    assert [row["figure"] for row in rows] == ["gap_s", "delay_s", "loss_s"]
    assert all(row["pass"] for row in rows)


@pytest.mark.parametrize("figure, predicted", [("gap_s", 1.3e-9), ("delay_s", 0.65e-9), ("loss_s", 3.5e-9)])
def test_clkgen_ratio_just_past_each_side(figure, predicted):
    for factor, passed in ((1.29, True), (1.31, False), (0.71, True), (0.69, False)):
        rows = crosssim.rows_for_clkgen({**CLKGEN_PREDICTED, figure: predicted * factor}, CLKGEN_FIGURES)
        verdicts = {row["figure"]: row["pass"] for row in rows}
        assert verdicts.pop(figure) is passed, (figure, factor)
        assert all(verdicts.values())


@pytest.mark.parametrize("name", sorted(CLKGEN_FIGURES))
def test_clkgen_without_a_figure_fails(name):
    figures = {key: value for key, value in CLKGEN_FIGURES.items() if key != name}
    rows = crosssim.rows_for_clkgen(CLKGEN_PREDICTED, figures)
    assert [row["pass"] for row in rows].count(False) == 1
    assert next(row for row in rows if not row["pass"])["error"] == "not simulated"


# the typical prediction
def test_typical_prediction_is_read_from_the_sizing(build_file):
    for cell in ("comp", "clkgen"):
        path = build_file(f"sizing/{cell}.json")
        predicted = crosssim.typical_prediction(path, TYPICAL)
        assert predicted == json.loads(path.read_text())["predicted"][TYPICAL]
        assert (predicted["corner"], predicted["temp_c"], predicted["vdd"]) == ("tt", 27, 3.3)


def test_missing_prediction_fails(tmp_path, build_file):
    sizing = json.loads(build_file("sizing/comp.json").read_text())
    path = tmp_path / "comp.json"
    with pytest.raises(crosssim.CrossSimError, match="no prediction at tt_125C_3.3V"):
        crosssim.typical_prediction(build_file("sizing/comp.json"), "tt_125C_3.3V")

    del sizing["predicted"][TYPICAL]
    path.write_text(json.dumps(sizing))
    with pytest.raises(crosssim.CrossSimError, match=TYPICAL):
        crosssim.typical_prediction(path, TYPICAL)

    del sizing["predicted"]
    path.write_text(json.dumps(sizing))
    with pytest.raises(crosssim.CrossSimError, match=TYPICAL):
        crosssim.check_comp(path, build_file("netlist/comp.spice"), tmp_path)


# one ngspice run of each bench on the built schematic
def test_comp_predictions_hold_against_ngspice(tmp_path, build_file):
    rows = crosssim.check_comp(build_file("sizing/comp.json"), build_file("netlist/comp.spice"), tmp_path)
    assert [row["figure"] for row in rows] == ["decision_s"]
    for row in rows:
        assert row["pass"], row


def test_clkgen_predictions_hold_against_ngspice(tmp_path, build_file):
    rows = crosssim.check_clkgen(build_file("sizing/clkgen.json"), build_file("netlist/clkgen.spice"),
                                 build_file("netlist/dacsel.spice"), tmp_path)
    assert [row["figure"] for row in rows] == ["gap_s", "delay_s", "loss_s"]
    for row in rows:
        assert row["pass"], row
