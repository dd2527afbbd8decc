from pathlib import Path

import pytest

from meshsizer.check import crosssim

DESIGN = Path(__file__).resolve().parent.parent / "design" / "dsm2.toml"

BENCH = {"step_v": 0.5, "input_jump_v": 1.4, "linear_v": 0.18, "band_v": 5e-4, "delay_s": 10e-9, "stop_s": 1.2e-6,
         "settled_from_s": 1.08e-6}
STAGE = {"feedback_factor": 0.75, "load_cap_f": 0.9e-12, "settle_accuracy": 1e-3}


def sized(**operating):
    return {
        "cell": "ota",
        "bias": {"ibias_a": 5e-7},
        "bias_ratio": {"lowest": 0.8},
        "operating_point": {"step_v": 0.5, "input_jump_v": 1.4, "linear_range_v": 0.18, "budget_s": 4e-7,
                            "slew_time_lowest_s": 2.5e-7, **operating},
        "predicted": {"input_cap_f": 0.1e-12},
    }


def log(slew="2.500000e-07", moved="4.999791e-01", jump="1.413769e+00", spread="0.000000e+00", settle="4.000000e-07"):
    """The tail of an ota_slew log, with the meas lines that carry no figure of their own."""
    lines = [
        "away_v              =  -8.748352e-01 at=  1.010000e-08",
        "input_jump_v        =  1.413769e+00 at=  1.010000e-08",
    ]
    printed = {"moved_v": moved, "final_spread_v": spread, "input_jump_v": jump, "kickback_v": "1.374580e+00",
               "slew_time_s": slew, "settle_time_s": settle}
    lines += [f"{name} = {value}" for name, value in printed.items() if value is not None]
    return "\n".join(lines) + "\n"


# rows from the log
@pytest.mark.parametrize("factor, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_slew_row_limit_both_sides(factor, passed):
    row = crosssim.rows_for_slew(sized(slew_time_lowest_s=2.5e-7 * factor), log(), BENCH)[0]
    assert row["figure"] == "slew_time_lowest_s"
    assert row["simulated"] == pytest.approx(2.5e-7)
    assert row["pass"] is passed


@pytest.mark.parametrize("garbled", [
    {"slew": None},
    {"slew": "2.6.2e-07"},
    {"slew": "nan"},
    {"slew": "-1.000000e-08"},
    {"moved": None},
    {"moved": "3.000000e-01"},
    {"jump": "9.000000e-01"},
    {"spread": "5.000000e-02"},
    {"spread": "garbage"},
    {"slew": "1.100000e-06"},
], ids=["no slew line", "unparsable", "nan", "never left the linear range", "no moved line", "output clipped",
        "wrong jump", "never settled", "unparsable spread", "settled in the last tenth"])
def test_missing_or_garbled_slew_output_fails(garbled):
    row = crosssim.rows_for_slew(sized(), log(**garbled), BENCH)[0]
    assert row["simulated"] is None and not row["pass"]


@pytest.mark.parametrize("factor, passed", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_settle_row_limit_both_sides(factor, passed):
    # predicted: the budget the tail was sized to fill at the lowest bias
    row = crosssim.rows_for_slew(sized(budget_s=4e-7 * factor), log(), BENCH)[1]
    assert row["figure"] == "settle_time_lowest_s"
    assert row["predicted"] == pytest.approx(4e-7 * factor)
    assert row["simulated"] == pytest.approx(4e-7)
    assert row["pass"] is passed


@pytest.mark.parametrize("garbled", [
    {"settle": None},
    {"settle": "4.0.0e-07"},
    {"settle": "-1.000000e-08"},
    {"settle": "1.100000e-06"},
    {"spread": "1.010000e-04"},
    {"jump": "9.000000e-01"},
], ids=["no settle line", "unparsable", "before the step", "settled in the last tenth", "output moving in the band",
        "slewing row's checks failed"])
def test_missing_or_garbled_settle_output_fails(garbled):
    row = crosssim.rows_for_slew(sized(), log(**garbled), BENCH)[1]
    assert row["simulated"] is None and not row["pass"]


def test_settle_output_just_inside_the_spread_counts():
    assert crosssim.settle_time(log(spread="0.990000e-04"), BENCH) == pytest.approx(4e-7)


def test_settled_output_just_inside_the_bench_tolerances_counts():
    assert crosssim.slew_time(log(moved="4.800000e-01", jump="1.450000e+00", spread="1.700000e-03"), BENCH) == pytest.approx(2.5e-7)


# bench
def test_bench_gives_the_sized_feedback_factor_load_and_jump():
    bench = crosssim.slew_bench(sized(), STAGE)
    feedback, sampling, output = bench["feedback_f"], bench["sampling_f"], bench["output_f"]
    beta = feedback / (feedback + sampling + 0.1e-12)
    assert beta == pytest.approx(0.75)
    assert output + feedback * (1 - beta) == pytest.approx(0.9e-12)
    # charge shared at the step, before the OTA has moved any
    assert 0.5 / (1 / beta - feedback / (feedback + output)) == pytest.approx(1.4)
    assert bench["input_step_v"] * sampling / feedback == pytest.approx(0.5)
    assert bench["ibias_a"] == pytest.approx(4e-7)
    assert bench["band_v"] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("jump", [0.3, 1.6])
def test_jump_that_no_capacitors_give_fails(jump):
    with pytest.raises(crosssim.CrossSimError, match="input jump"):
        crosssim.slew_bench(sized(input_jump_v=jump), STAGE)


def test_sizing_without_input_jump_fails():
    sizing = sized()
    del sizing["operating_point"]["input_jump_v"]
    with pytest.raises(crosssim.CrossSimError, match="input_jump_v"):
        crosssim.slew_bench(sizing, STAGE)


# built cells against ngspice
@pytest.mark.parametrize("cell", ["ota", "ota2"])
def test_slew_rows_hold_against_ngspice(cell, build_file, tmp_path):
    rows = crosssim.check_slew(build_file(f"sizing/{cell}.json"), build_file(f"netlist/{cell}.spice"), tmp_path, DESIGN)
    assert [row["figure"] for row in rows] == ["slew_time_lowest_s", "settle_time_lowest_s"]
    assert all(row["pass"] for row in rows), rows


def test_run_that_ends_while_slewing_fails(build_file, tmp_path, monkeypatch):
    monkeypatch.setattr(crosssim, "SLEW_RUN_BUDGETS", 0.5)
    rows = crosssim.check_slew(build_file("sizing/ota.json"), build_file("netlist/ota.spice"), tmp_path, DESIGN)
    assert all(row["simulated"] is None and not row["pass"] for row in rows)
