import json
import re
import tomllib
from pathlib import Path

import pytest

from meshsizer import kit
from meshsizer.netlist import render

COUNTS = {"comp": 20, "clkgen": 30, "dacsel": 16}
BENCHES = {"comp_tran": "comp", "clkgen_tran": "clkgen"}


@pytest.mark.parametrize("cell", sorted(COUNTS))
def test_cell_netlist_reads_back_as_sized(cell, build_file, read_netlist):
    sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
    subcircuits, devices = read_netlist(build_file(f"netlist/{cell}.spice"))
    assert len(subcircuits) == 1
    assert subcircuits[0][1] == cell
    assert subcircuits[0][2:] == sizing["ports"]
    assert len(devices) == len(sizing["devices"]) == COUNTS[cell]
    for device in sizing["devices"]:
        drain, gate, source, bulk, model, width, length, fingers = devices[device["name"]]
        assert (drain, gate, source, bulk, model) == (device["drain"], device["gate"], device["source"], device["bulk"],
                                                      device["model"])
        assert width == pytest.approx(device["w_um"], abs=1e-9)
        assert length == pytest.approx(device["l_um"], abs=1e-9)
        assert fingers == device["ng"]


@pytest.mark.parametrize("cell", sorted(COUNTS))
def test_cell_netlist_has_no_multiplier(cell, build_file):
    assert not re.search(r"\bm\s*=", build_file(f"netlist/{cell}.spice").read_text(), re.I)


@pytest.mark.parametrize("cell", sorted(COUNTS))
def test_every_port_is_connected_and_matches_the_signoff(cell, build_file):
    sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
    nets = {device[terminal] for device in sizing["devices"] for terminal in ("drain", "gate", "source", "bulk")}
    assert set(sizing["ports"]) <= nets
    with open("signoff/cells.toml", "rb") as handle:
        cells = {entry["name"]: entry for entry in tomllib.load(handle)["cell"]}
    assert cells[cell]["ports"].split() == sizing["ports"]
    assert cells[cell]["schematic"] == f"build/netlist/{cell}.spice"


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_built_bench_has_its_title_first_and_no_include(bench, build_file):
    lines = build_file(f"benches/{bench}.sp").read_text().splitlines()
    assert lines[0].startswith(f"{bench}:")
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)
    assert lines[-1] == ".end"


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_renders_alone_and_standalone(bench, tmp_path, build_file):
    sizing_path = build_file(f"sizing/{BENCHES[bench]}.json")
    plain = render.bench(bench, sizing_path, tmp_path / "plain.sp")
    lines = Path(plain).read_text().splitlines()
    assert lines[0].startswith(f"{bench}:")
    assert not any(line.lower().startswith(".include") for line in lines)

    netlists = {"cell_netlist": Path("cell.spice").resolve(), "select_netlist": Path("select.spice").resolve()}
    alone = render.bench(bench, sizing_path, tmp_path / "alone.sp", standalone=True, models=kit.mos_lib("tt"),
                         temp=27, vdd=3.3, **netlists)
    lines = Path(alone).read_text().splitlines()
    assert lines[0].startswith(f"{bench}:")
    assert lines[2] == kit.mos_lib("tt")
    assert f".include {netlists['cell_netlist']}" in lines
    assert ".temp 27" in lines and ".param vdd=3.3" in lines


def test_bench_without_its_figures_fails(tmp_path, build_file):
    sizing = json.loads(build_file("sizing/comp.json").read_text())
    del sizing["bench"]["search_span_v"]
    path = tmp_path / "comp.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(render.NetlistError, match="search_span_v"):
        render.bench("comp_tran", path, tmp_path / "comp_tran.sp")


def test_cell_without_its_ports_fails(tmp_path, build_file):
    sizing = json.loads(build_file("sizing/dacsel.json").read_text())
    del sizing["ports"]
    path = tmp_path / "dacsel.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(render.NetlistError, match="ports"):
        render.cell(path, tmp_path / "dacsel.spice")
