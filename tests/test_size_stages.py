import json
import math
from pathlib import Path

import pytest

from meshsizer.size import stages

SWEEP = Path("build/sizing/logic_sweep.json")
POINT = ("tt", 27, 3.3)


def record(length, current, gate, drain=0.3e-15, model="sg13_hv_nmos", corner="tt", temp=27, vdd=3.3):
    return {"corner": corner, "temp_c": temp, "vdd": vdd, "model": model, "l_um": length,
            "current_a_per_um": current, "gate_f_per_um": gate, "drain_f_per_um": drain}


def devices(tmp_path, records):
    path = tmp_path / "logic_sweep.json"
    path.write_text(json.dumps({"records": records}))
    return stages.Devices(path)


@pytest.fixture
def two_lengths(tmp_path):
    # listed longest first, so that the reader has to sort them
    return devices(tmp_path, [record(4.0, 1e-4, 4e-15, 0.2e-15), record(1.0, 4e-4, 1e-15, 0.2e-15)])


def test_mid_length_is_interpolated_in_log_log(two_lengths):
    # 2 um lies halfway between 1 and 4 um in log, so every figure is the geometric mean
    assert two_lengths.current(POINT, "sg13_hv_nmos", 1.0, 2.0) == pytest.approx(2e-4, rel=1e-12, abs=0)
    assert two_lengths.gate(POINT, "sg13_hv_nmos", 1.0, 2.0) == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert two_lengths.drain(POINT, "sg13_hv_nmos", 1.0, 2.0) == pytest.approx(0.2e-15, rel=1e-12, abs=0)


def test_figures_scale_with_width(two_lengths):
    assert two_lengths.current(POINT, "sg13_hv_nmos", 3.0, 1.0) == pytest.approx(1.2e-3, rel=1e-12, abs=0)
    assert two_lengths.gate(POINT, "sg13_hv_nmos", 0.5, 4.0) == pytest.approx(2e-15, rel=1e-12, abs=0)


def test_point_key_ignores_number_types(two_lengths):
    assert two_lengths.current(("tt", 27.0, 3.3000000001), "sg13_hv_nmos", 1.0, 1.0) == pytest.approx(4e-4, rel=1e-12)


def test_built_mid_length_from_two_records():
    if not SWEEP.is_file():
        pytest.fail(f"{SWEEP} is missing: run 'make all' before the tests")
    records = {record["l_um"]: record for record in json.loads(SWEEP.read_text())["records"]
               if (record["corner"], record["temp_c"], record["vdd"], record["model"]) == (*POINT, "sg13_hv_pmos")}
    short, long = records[2.0], records[3.0]
    share = math.log(2.5 / 2.0) / math.log(3.0 / 2.0)
    found = stages.Devices(SWEEP)
    for figure, name in (("current", "current_a_per_um"), ("gate", "gate_f_per_um"), ("drain", "drain_f_per_um")):
        expected = short[name] * (long[name] / short[name]) ** share
        value = getattr(found, figure)(POINT, "sg13_hv_pmos", 1.0, 2.5)
        assert value == pytest.approx(expected, rel=1e-9, abs=0), figure
        low, high = sorted((short[name], long[name]))
        assert low * (1 - 1e-12) <= value <= high * (1 + 1e-12), figure


def test_length_just_past_the_swept_range_fails(two_lengths):
    two_lengths.current(POINT, "sg13_hv_nmos", 1.0, 1.0)
    two_lengths.current(POINT, "sg13_hv_nmos", 1.0, 4.0)
    for length in (1.0 - 1e-6, 4.0 + 1e-6):
        with pytest.raises(stages.StageError, match="outside the swept"):
            two_lengths.current(POINT, "sg13_hv_nmos", 1.0, length)


def test_unswept_point_or_model_fails(two_lengths):
    for point, model in ((("ss", 27, 3.3), "sg13_hv_nmos"), (("tt", 125, 3.3), "sg13_hv_nmos"),
                         (("tt", 27, 3.0), "sg13_hv_nmos"), (POINT, "sg13_hv_pmos")):
        with pytest.raises(stages.StageError, match="has no"):
            two_lengths.gate(point, model, 1.0, 2.0)


@pytest.mark.parametrize("key", ["corner", "l_um", "current_a_per_um", "gate_f_per_um", "drain_f_per_um"])
def test_record_without_a_key_fails(tmp_path, key):
    broken = record(1.0, 4e-4, 1e-15)
    del broken[key]
    with pytest.raises(stages.StageError, match="cannot be read"):
        devices(tmp_path, [record(4.0, 1e-4, 4e-15), broken])


def test_garbled_record_fails(tmp_path):
    with pytest.raises(stages.StageError, match="cannot be read"):
        devices(tmp_path, [record(4.0, 1e-4, 4e-15), record("long", 4e-4, 1e-15)])
    with pytest.raises(stages.StageError, match="cannot be read"):
        devices(tmp_path, [record(4.0, 1e-4, 4e-15), record(1.0, None, 1e-15)])


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(stages.StageError, match="missing"):
        stages.Devices(tmp_path / "absent.json")
    path = tmp_path / "logic_sweep.json"
    path.write_text('{"records": [')
    with pytest.raises(stages.StageError, match="not valid JSON"):
        stages.Devices(path)
    path.write_text('{"points": []}')
    with pytest.raises(stages.StageError, match="records"):
        stages.Devices(path)


@pytest.mark.parametrize("current", [0.0, -4e-4, float("nan")])
def test_current_not_positive_fails(tmp_path, current):
    with pytest.raises(stages.StageError):
        devices(tmp_path, [record(4.0, 1e-4, 4e-15), record(1.0, current, 1e-15)])


# stage delay
def test_delay_is_charge_over_current():
    assert stages.delay(100e-15, 1e-3, 1.65) == pytest.approx(1.65e-13 / 1e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("current", [0.0, -1e-6])
def test_delay_without_current_fails(current):
    with pytest.raises(stages.StageError, match="no drive current"):
        stages.delay(100e-15, current, 1.65)
