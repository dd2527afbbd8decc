"""Finger patterns of matched pairs and the track order of their nets."""

import pytest

from meshsizer.layout.routes import columns, track_order
from meshsizer.layout.sizing import Device
from meshsizer.layout.tiler import orient, pair_runs


def device(name, drain, source, ng, gate="G", w=None, l=1.0):
    return Device(name, "sg13_hv_pmos", drain, gate, source, "VDD", w or 2.0 * ng, l, ng, "input")


def fingers(runs):
    found = {}
    for run in runs:
        found[run.device.name] = found.get(run.device.name, 0) + run.fingers
    return found


@pytest.mark.parametrize("count", [1, 2, 3, 4, 10, 11])
def test_pair_keeps_every_finger(count):
    first, second = device("M1", "FN", "TAIL", count), device("M2", "FP", "TAIL", count)
    assert fingers(pair_runs(first, second)) == {"M1": count, "M2": count}


@pytest.mark.parametrize("count", [2, 4, 6, 10, 12])
def test_pair_with_even_fingers_is_common_centroid(count):
    first, second = device("M1", "FN", "TAIL", count), device("M2", "FP", "TAIL", count)
    position, centres = 0, {"M1": [], "M2": []}
    for run in pair_runs(first, second):
        centres[run.device.name] += [position + index for index in range(run.fingers)]
        position += run.fingers
    assert sum(centres["M1"]) == sum(centres["M2"])


@pytest.mark.parametrize("count", [2, 4, 10])
def test_shared_source_is_shared_diffusion(count):
    first, second = device("M1", "FN", "TAIL", count), device("M2", "FP", "TAIL", count)
    runs = pair_runs(first, second)
    assert all(orient(runs)[1:])
    for left, right in zip(runs, runs[1:]):
        assert left.nets()[-1] == right.nets()[0] == "TAIL"


def test_pair_without_common_net_is_split():
    first, second = device("M5", "OUTN", "FN", 2), device("M6", "OUTP", "FP", 2)
    assert not any(orient(pair_runs(first, second)))


def test_unequal_pair_is_placed_side_by_side():
    first, second = device("M1", "FN", "TAIL", 4), device("M2", "FP", "TAIL", 2)
    assert [(run.device.name, run.fingers) for run in pair_runs(first, second)] == [("M1", 4), ("M2", 2)]


def test_pair_nets_are_shielded_by_the_supply():
    pairs = [(device("M1", "FN", "TAIL", 2), device("M2", "FP", "TAIL", 2))]
    assert track_order(["TAIL", "FN", "FP", "FN"], "VDD", pairs) == ["VDD", "FN", "VDD", "FP", "VDD", "TAIL"]
    assert track_order(["G"], "VDD", pairs) == ["G"]


def test_pair_nets_take_mirrored_channels():
    pairs = [(device("M1", "FN", "TAIL", 2, gate="INP"), device("M2", "FP", "TAIL", 2, gate="INN"))]
    found = columns(["VDD", "FN", "FP", "TAIL", "INP", "INN"], pairs)
    assert found["FN"] == (found["FP"][0], (-1,)) and found["FP"][1] == (1,)
    assert found["INP"][0] == found["INN"][0] != found["FN"][0]
    assert found["VDD"][1] == found["TAIL"][1] == (-1, 1)
    assert len({column for column, _ in found.values()}) == 4
