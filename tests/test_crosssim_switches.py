import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meshsizer.check import crosssim

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ["design/dsm2.toml", "build/model/dsm2.json", "build/sizing/ota_noise.json",
          "build/sizing/noise_budget.json", "build/sizing/switch_sweep.json"]


@pytest.fixture(scope="module")
def design_rows(capacitors_path, tmp_path_factory):
    return crosssim.check_switches(capacitors_path, ROOT / "design/dsm2.toml", tmp_path_factory.mktemp("switches"))


def test_design_passes_pedestal_and_ktc(design_rows, capacitors):
    assert len(design_rows) == len(capacitors["predicted"]["pedestals"]) + 1
    for row in design_rows:
        assert row["pass"], row


def test_patched_copy_without_the_split_fails(capacitors_path, tmp_path):
    # the charge_split patch applied to a copy of the package, whose sizing is then run on the built inputs
    shutil.copytree(ROOT / "meshsizer", tmp_path / "meshsizer")
    patch = (ROOT / "tests/faults/charge_split.patch").read_text()
    subprocess.run(["patch", "-p1"], input=patch, text=True, cwd=tmp_path, check=True, capture_output=True)
    output = tmp_path / "capacitors.json"
    subprocess.run([sys.executable, "-m", "meshsizer.size.capacitors", *[str(ROOT / path) for path in INPUTS], str(output)],
                   cwd=tmp_path, env=crosssim.kit.environment() | {"PYTHONPATH": str(tmp_path)},
                   check=True, capture_output=True)
    patched = json.loads(output.read_text())
    assert patched["capacitance_f"] == json.loads(capacitors_path.read_text())["capacitance_f"]

    rows = crosssim.check_switches(output, ROOT / "design/dsm2.toml", tmp_path / "runs")
    pedestals = [row for row in rows if row["figure"].startswith("pedestal_v")]
    assert pedestals and not any(row["pass"] for row in pedestals)
    assert all(row["error"] == pytest.approx(1.0, abs=0.15) for row in pedestals)


def test_missing_or_garbled_sizing_fails(tmp_path):
    with pytest.raises(crosssim.CrossSimError, match="missing"):
        crosssim.read_capacitors(tmp_path / "capacitors.json")
    (tmp_path / "capacitors.json").write_text('{"predicted": {')
    with pytest.raises(crosssim.CrossSimError, match="JSON"):
        crosssim.read_capacitors(tmp_path / "capacitors.json")
    (tmp_path / "capacitors.json").write_text('{"predicted": {"pedestals": []}}')
    with pytest.raises(crosssim.CrossSimError, match="no predicted"):
        crosssim.read_capacitors(tmp_path / "capacitors.json")
