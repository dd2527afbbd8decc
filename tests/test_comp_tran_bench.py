import json
from pathlib import Path

import pytest

from meshsizer import kit, ngspice
from meshsizer.netlist import render



def planted_deck(build_file, folder, offset_v):
    """The standalone bench for a sizing that searches only 0.2 mV, with an offset planted on INP.

    The schematic has no offset of its own, so a source in series with INP moves the trip point out
    of the search span. One halving step is enough, because the check falls on the span's ends.
    """
    sizing = json.loads(build_file("sizing/comp.json").read_text())
    sizing["bench"].update(search_span_v=0.2e-3, search_steps=1)
    path = folder / "comp.json"
    path.write_text(json.dumps(sizing))
    deck = render.bench("comp_tran", path, folder / "bench.sp", standalone=True, models=kit.mos_lib("tt"),
                        temp=27, vdd=3.3, cell_netlist=build_file("netlist/comp.spice").resolve())
    text = Path(deck).read_text()
    assert text.count("Rinp drivep inp ") == 1
    return text.replace("Rinp drivep inp ", f"Vplant planted drivep dc {offset_v}\nRinp planted inp ")


@pytest.mark.parametrize("offset_v, message", [
    (10e-3, "the bit is high at the lowest level"),
    (-10e-3, "the bit is low at the highest level"),
])
def test_trip_point_outside_the_span_is_not_valid(tmp_path, offset_v, message, build_file):
    log = ngspice.run(planted_deck(build_file, tmp_path, offset_v), tmp_path / "run", name="comp_tran")
    assert f"trip point is not valid: {message}" in log
    other = "low at the highest" if "lowest" in message else "high at the lowest"
    assert other not in log
    figures = ngspice.figures(log)
    for name in ("memory_mv", "offset_mv", "decision_ns", "static_na"):
        assert name not in figures, name
