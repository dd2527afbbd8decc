import json
import re

import pytest

from meshsizer.netlist import render

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u ng=(\d+)$")


def read_back(path):
    lines = path.read_text().splitlines()
    subcircuits = [line.split() for line in lines if line.lower().startswith(".subckt")]
    devices = {}
    for line in lines:
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, bulk, model, width, length, fingers = match.groups()
            devices[name] = (drain, gate, source, bulk, model, float(width), float(length), int(fingers))
        elif line and not line.startswith(("*", ".")):
            pytest.fail(f"unread netlist line: {line}")
    return subcircuits, devices


def test_netlist_reads_back_as_sized(sizing, netlist_path):
    subcircuits, devices = read_back(netlist_path)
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
