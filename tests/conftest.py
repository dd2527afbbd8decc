import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def built(path):
    path = BUILD / path
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make all' before the tests")
    return path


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
