import json
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from meshsizer.size import logic_sweep

DESIGN = Path("design/dsm2.toml")
SWEEP = Path("build/sizing/logic_sweep.json")
GATE = np.linspace(0.0, 3.3, 166)
QUANTITIES = ("ids", "cjd", *logic_sweep.GATE_QUANTITIES)


def wrdata(gate=GATE, **columns):
    """Sweep data as wrdata writes it, each quantity after its own copy of the gate grid."""
    values = {"ids": 1e-4, "cjd": 0.3e-15, "cgg": 2e-15, "cgsol": 0.25e-15, "cgdol": 0.25e-15, **columns}
    data = np.empty((len(gate), 2 * len(QUANTITIES)))
    for index, name in enumerate(QUANTITIES):
        data[:, 2 * index] = gate
        data[:, 2 * index + 1] = values[name]
    return data


def with_logic(text, change):
    """The design text with its [logic] table passed through change."""
    start = text.index("[logic]")
    return text[:start] + change(text[start:])


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


# reduction of one device
def test_current_and_junction_are_taken_at_full_drive():
    data = wrdata(ids=np.linspace(0, 2e-4, len(GATE)), cjd=np.linspace(0.5e-15, 0.3e-15, len(GATE)))
    current, drain, _ = logic_sweep.reduce(data, 3.3)
    assert current == pytest.approx(2e-4, rel=1e-12, abs=0)
    assert drain == pytest.approx(0.3e-15, rel=1e-12, abs=0)


def test_gate_capacitance_is_the_mean_over_the_swing():
    # cgg rises from 1 to 3 fF, so with both overlaps of 0.25 fF the mean is 2.5 fF
    _, _, gate = logic_sweep.reduce(wrdata(cgg=np.linspace(1e-15, 3e-15, len(GATE))), 3.3)
    assert gate == pytest.approx(2.5e-15, rel=1e-9, abs=0)


def test_pmos_signs_come_back_as_magnitudes():
    data = wrdata(ids=-1e-4, cjd=-0.3e-15, cgg=-2e-15, cgsol=-0.25e-15, cgdol=-0.25e-15)
    current, drain, gate = logic_sweep.reduce(data, 3.3)
    assert (current, drain) == (1e-4, 0.3e-15)
    assert gate == pytest.approx(2.5e-15, rel=1e-9, abs=0)


def test_sweep_end_just_past_vdd():
    for end in (3.3 + 0.5e-6, 3.3 - 0.5e-6):
        logic_sweep.reduce(wrdata(gate=np.linspace(0.0, end, 166)), 3.3)
    for end in (3.3 + 2e-6, 3.3 - 2e-6, 3.0):
        with pytest.raises(logic_sweep.LogicSweepError, match="not from 0 V to VDD"):
            logic_sweep.reduce(wrdata(gate=np.linspace(0.0, end, 166)), 3.3)


# garbled sweep data
def test_wrong_shape_fails():
    for data in (wrdata()[:, :-1], wrdata()[:1], wrdata()[:, 1]):
        with pytest.raises(logic_sweep.LogicSweepError, match="expected"):
            logic_sweep.reduce(data, 3.3)


@pytest.mark.parametrize("value", [np.nan, np.inf])
@pytest.mark.parametrize("column", [1, 5, 9])
def test_values_not_finite_fail(value, column):
    data = wrdata()
    data[80, column] = value
    with pytest.raises(logic_sweep.LogicSweepError, match="not finite"):
        logic_sweep.reduce(data, 3.3)


def test_gate_column_not_finite_fails():
    data = wrdata()
    data[80, 0::2] = np.nan
    with pytest.raises(logic_sweep.LogicSweepError):
        logic_sweep.reduce(data, 3.3)


def test_sweep_not_starting_at_zero_fails():
    with pytest.raises(logic_sweep.LogicSweepError):
        logic_sweep.reduce(wrdata(gate=np.linspace(1.0, 3.3, 116)), 3.3)


def test_zero_current_fails():
    data = wrdata(ids=np.linspace(1e-4, 0.0, len(GATE)))
    with pytest.raises(logic_sweep.LogicSweepError, match="no current"):
        logic_sweep.reduce(data, 3.3)


# sweep plan
def test_design_reads_its_plan():
    plan = logic_sweep.read_plan(DESIGN)
    assert plan["kit"]["nmos"] == "sg13_hv_nmos"
    assert len(logic_sweep.devices(plan)) == len(plan["nmos_lengths_um"]) + len(plan["pmos_lengths_um"])


def test_design_without_logic_table_fails(tmp_path):
    path = write(tmp_path, with_logic(DESIGN.read_text(), lambda section: section.replace("[logic]", "[unused]")))
    with pytest.raises(logic_sweep.LogicSweepError, match=r"no \[logic\] table"):
        logic_sweep.read_plan(path)


@pytest.mark.parametrize("key", logic_sweep.PLAN_KEYS)
def test_design_without_a_logic_key_fails(tmp_path, key):
    text = with_logic(DESIGN.read_text(), lambda section: section.replace(f"\n{key} =", f"\nunused_{key} ="))
    with pytest.raises(logic_sweep.LogicSweepError, match=f"logic.{key}"):
        logic_sweep.read_plan(write(tmp_path, text))


def test_unknown_corner_fails(tmp_path):
    text = with_logic(DESIGN.read_text(), lambda section: section.replace('corner = "ss"', 'corner = "nocorner"', 1))
    with pytest.raises(logic_sweep.LogicSweepError, match="nocorner"):
        logic_sweep.read_plan(write(tmp_path, text))


def test_point_without_supply_fails(tmp_path):
    text = with_logic(DESIGN.read_text(), lambda section: section.replace(", vdd = 3.3}", "}", 1))
    with pytest.raises(logic_sweep.LogicSweepError, match="has no vdd"):
        logic_sweep.read_plan(write(tmp_path, text))


def test_point_that_is_no_table_fails(tmp_path):
    text = with_logic(DESIGN.read_text(), lambda section: section.replace("points = [", "points = [\n  3.3,", 1))
    with pytest.raises(logic_sweep.LogicSweepError):
        logic_sweep.read_plan(write(tmp_path, text))


def test_unknown_kit_fails(tmp_path):
    path = write(tmp_path, DESIGN.read_text().replace('name = "ihp-sg13g2"', 'name = "nokit"'))
    with pytest.raises(logic_sweep.LogicSweepError, match="nokit"):
        logic_sweep.read_plan(path)


def test_deck_holds_one_pair_per_device():
    plan = logic_sweep.read_plan(DESIGN)
    text = logic_sweep.deck(plan, {"corner": "ss", "temp_c": 125, "vdd": 3.0})
    lines = text.splitlines()
    assert lines[0].startswith("* logic sweep")
    assert ".lib cornerMOShv.lib mos_ss" in lines
    count = len(logic_sweep.devices(plan))
    assert sum(line.startswith("Xon") for line in lines) == count
    assert sum(line.startswith("Xgate") for line in lines) == count
    assert sum(line.startswith("wrdata device") for line in lines) == count
    assert "dc Vg 0 3.0 0.02" in lines


# the built sweep
def test_built_sweep_covers_the_plan_and_scales_with_length():
    plan = logic_sweep.read_plan(DESIGN)
    if not SWEEP.is_file():
        pytest.fail(f"{SWEEP} is missing: run 'make all' before the tests")
    records = json.loads(SWEEP.read_text())["records"]
    assert len(records) == len(plan["points"]) * len(logic_sweep.devices(plan))

    curves = defaultdict(list)
    for record in records:
        curves[(record["corner"], record["temp_c"], record["vdd"], record["model"])].append(record)
    for key, rows in curves.items():
        rows.sort(key=lambda record: record["l_um"])
        currents = [record["current_a_per_um"] for record in rows]
        gates = [record["gate_f_per_um"] for record in rows]
        assert all(a > b for a, b in zip(currents, currents[1:])), key
        assert all(a < b for a, b in zip(gates, gates[1:])), key
        for record in rows:
            assert 1e-6 < record["current_a_per_um"] < 2e-3, key
            assert 0.5e-15 < record["gate_f_per_um"] < 50e-15, key
            assert 0.05e-15 < record["drain_f_per_um"] < 2e-15, key
