import json
import re

import pytest

from meshsizer.netlist import render



def test_netlist_reads_back_as_sized(sizing, netlist_path, read_netlist):
    subcircuits, devices = read_netlist(netlist_path)
    assert len(subcircuits) == 1
    assert subcircuits[0][1] == "ota"
    assert subcircuits[0][2:] == sizing["ports"]
    assert len(devices) == len(sizing["devices"])
    for device in sizing["devices"]:
        drain, gate, source, bulk, model, width, length, fingers = devices[device["name"]]
        assert (drain, gate, source, bulk, model) == (device["drain"], device["gate"], device["source"], device["bulk"], device["model"])
        assert width == pytest.approx(device["w_um"], abs=1e-9)
        assert length == pytest.approx(device["l_um"], abs=1e-9)
        assert fingers == device["ng"]


def test_no_multiplier_on_any_instance(netlist_path):
    assert not re.search(r"\bm\s*=", netlist_path.read_text(), re.I)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(render.NetlistError, match="missing"):
        render.cell(tmp_path / "ota.json", tmp_path / "ota.spice")


def test_garbled_sizing_fails(sizing, tmp_path):
    path = tmp_path / "ota.json"
    path.write_text('{"cell": "ota", "ports": [')
    with pytest.raises(render.NetlistError, match="not valid JSON"):
        render.cell(path, tmp_path / "ota.spice")

    broken = json.loads(json.dumps(sizing))
    del broken["devices"][3]["l_um"]
    path.write_text(json.dumps(broken))
    with pytest.raises(render.NetlistError, match="l_um"):
        render.cell(path, tmp_path / "ota.spice")
