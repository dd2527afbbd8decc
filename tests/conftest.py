import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DESIGN = ROOT / "design" / "dsm2.toml"
ROWS = ROOT / "signoff" / "cells.toml"
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u ng=(\d+)$")


def built(path):
    path = BUILD / path
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make all' before the tests")
    return path


@pytest.fixture(scope="session")
def build_file():
    return built


@pytest.fixture(scope="session")
def tables():
    return built("gmid")


@pytest.fixture(scope="session")
def sizing_path():
    return built("sizing/ota.json")


@pytest.fixture(scope="session")
def sizing(sizing_path):
    return json.loads(sizing_path.read_text())


@pytest.fixture(scope="session")
def netlist_path():
    return built("netlist/ota.spice")


@pytest.fixture(scope="session")
def capacitors_path():
    return built("sizing/capacitors.json")


@pytest.fixture(scope="session")
def capacitors(capacitors_path):
    return json.loads(capacitors_path.read_text())


@pytest.fixture
def rows_without(tmp_path):
    """The signoff rows written with one row removed, or with one key of it renamed."""
    def write(name, key=None):
        blocks = ROWS.read_text().split("\n[[")
        for index, block in enumerate(blocks):
            if f'name = "{name}"' in block:
                blocks[index] = block.replace(f"\n{key} =", f"\nunused_{key} =") if key else "unused]]"
        path = tmp_path / "cells.toml"
        path.write_text("\n[[".join(blocks))
        return path
    return write


# gm/ID tables
class Remembered:
    """A gm/ID table that keeps every lookup, because each one rebuilds its interpolators and the sizing repeats them."""

    def __init__(self, table):
        self.table = table
        self.values = {}

    def at_vgs(self, *args):
        if args not in self.values:
            self.values[args] = self.table.at_vgs(*args)
        return self.values[args]


@pytest.fixture(scope="session")
def stage_inputs():
    """read_inputs() of a sizing stage on the design, the signoff rows and the built files named."""
    def read(stage, *paths):
        found = list(stage.read_inputs(DESIGN, ROWS, *[built(path) for path in paths]))
        found[-1] = {kind: Remembered(table) for kind, table in found[-1].items()}
        return found
    return read


# netlists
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


@pytest.fixture(scope="session")
def read_netlist():
    """Subcircuit lines and {device: (drain, gate, source, bulk, model, w, l, ng)} of a netlist."""
    return read_back
