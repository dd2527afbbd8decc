"""What the ota layout command says about sizing files and kits that it cannot use."""

from pathlib import Path

import pytest

from layout_checks import edited
from meshsizer.kit import KitError
from meshsizer.layout import ota, pcells, sizing
from meshsizer.layout.sizing import LayoutError

EXAMPLE = Path(__file__).parent / "cases" / "ota_sizing_example.json"


def test_missing_sizing_file(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        sizing.read(tmp_path / "absent.json")


def test_garbled_sizing_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": "ota", "devices": [')
    with pytest.raises(LayoutError, match="not valid JSON"):
        sizing.read(path)


def test_device_without_width(tmp_path):
    path = edited(EXAMPLE, tmp_path, lambda data: data["devices"][3].pop("w_um"))
    with pytest.raises(LayoutError, match="M3 .* has no w_um"):
        sizing.read(path)


@pytest.mark.parametrize("width, fingers", [(0.5, 2), (1.005, 1)])
def test_finger_the_pcell_would_draw_broken(tmp_path, width, fingers):
    def change(data):
        data["devices"][0].update(w_um=width, ng=fingers)
    with pytest.raises(LayoutError, match="finger width"):
        sizing.read(edited(EXAMPLE, tmp_path, change))


def test_unknown_model(tmp_path):
    path = edited(EXAMPLE, tmp_path, lambda data: data["devices"][0].update(model="sg13_lv_pmos"))
    with pytest.raises(LayoutError, match="no PCell"):
        sizing.read(path)


def test_pair_naming_an_absent_device(tmp_path):
    path = edited(EXAMPLE, tmp_path, lambda data: data["matched"].append(["M1", "M99"]))
    with pytest.raises(LayoutError, match="no device M99"):
        sizing.read(path)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        pcells.library("nokit")


def test_command_reports_errors(tmp_path, capsys):
    output = tmp_path / "ota.gds"
    assert ota.main([str(tmp_path / "absent.json"), str(output)]) == 1
    assert "missing" in capsys.readouterr().err
    assert ota.main([str(EXAMPLE), str(output), "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not output.exists()
