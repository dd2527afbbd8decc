import json
from pathlib import Path

import numpy as np
import pytest

from meshsizer.size import switch_sweep

DESIGN = Path("design/dsm2.toml")
SWEEP = Path("build/sizing/switch_sweep.json")
GATE = np.arange(331) * 0.01


def wrdata(**columns):
    """Sweep data as ngspice's wrdata writes it, each quantity after its own copy of the gate grid."""
    values = {"gds": 1e-4, "csg": 1e-15, "cdg": 1e-15, "cgsol": 1e-15, "cgdol": 1e-15, **columns}
    data = np.empty((len(GATE), 2 * len(switch_sweep.QUANTITIES)))
    for index, name in enumerate(switch_sweep.QUANTITIES):
        data[:, 2 * index] = GATE
        data[:, 2 * index + 1] = values[name]
    return data


def without_switches(text, key=None):
    """The design text without its [switches] table, or without one key of it."""
    start, end = text.index("[switches]"), text.index("[capacitors]")
    if key is None:
        return text[:start] + text[end:]
    lines = text[start:end].splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{key} =")]
    assert len(kept) == len(lines) - 1
    return text[:start] + "".join(kept) + text[end:]


def test_resistance_is_taken_at_the_last_gate_point():
    resistance, _ = switch_sweep.reduce(wrdata(gds=np.linspace(0, 2e-4, len(GATE))), GATE)
    assert resistance == pytest.approx(5e3, rel=1e-12, abs=0)


def test_charge_is_the_integral_of_the_four_capacitances():
    _, charge = switch_sweep.reduce(wrdata(), GATE)
    assert charge == pytest.approx(4 * 3.3e-15, rel=1e-9, abs=0)


def test_negative_charge_comes_back_as_its_magnitude():
    _, charge = switch_sweep.reduce(wrdata(csg=-1e-15, cdg=-1e-15, cgsol=-1e-15, cgdol=-1e-15), GATE)
    assert charge == pytest.approx(4 * 3.3e-15, rel=1e-9, abs=0)


# garbled sweep data
def test_wrong_shape_fails():
    with pytest.raises(switch_sweep.SwitchSweepError, match="expected"):
        switch_sweep.reduce(wrdata()[:, :-1], GATE)
    with pytest.raises(switch_sweep.SwitchSweepError, match="expected"):
        switch_sweep.reduce(wrdata()[:-1], GATE)


def test_nan_fails():
    data = wrdata()
    data[100, 3] = np.nan
    with pytest.raises(switch_sweep.SwitchSweepError, match="not finite"):
        switch_sweep.reduce(data, GATE)


def test_no_conduction_at_full_drive_fails():
    data = wrdata()
    data[-1, 1] = 0.0
    with pytest.raises(switch_sweep.SwitchSweepError, match="does not conduct"):
        switch_sweep.reduce(data, GATE)


# sweep plan
def test_design_without_switches_table_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(without_switches(DESIGN.read_text()))
    with pytest.raises(switch_sweep.SwitchSweepError, match=r"no \[switches\] table"):
        switch_sweep.read_plan(path)


@pytest.mark.parametrize("key", switch_sweep.PLAN_KEYS)
def test_design_without_a_switches_key_fails(tmp_path, key):
    path = tmp_path / "design.toml"
    path.write_text(without_switches(DESIGN.read_text(), key))
    with pytest.raises(switch_sweep.SwitchSweepError, match=f"switches.{key}"):
        switch_sweep.read_plan(path)


def test_unknown_kit_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace('name = "ihp-sg13g2"', 'name = "nokit"'))
    with pytest.raises(switch_sweep.SwitchSweepError, match="nokit"):
        switch_sweep.read_plan(path)


def test_built_nmos_at_mid_level_is_plausible():
    # A transient gave 3.88 fC for a 1 um x 0.45 um nmos switched from 3.3 V to 0 V.
    if not SWEEP.is_file():
        pytest.fail(f"{SWEEP} is missing: run 'make all' before the tests")
    records = [record for record in json.loads(SWEEP.read_text())["records"]
               if (record["corner"], record["temp_c"], record["vdd"], record["device"], record["level_v"])
               == ("tt", 27, 3.3, "nmos", 1.5)]
    assert len(records) == 1
    assert 1e3 <= records[0]["resistance_ohm_um"] <= 10e3
    assert 1e-15 <= records[0]["charge_c_per_um"] <= 10e-15
