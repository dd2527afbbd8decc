"""Writes the identity test's tables: one nmos and one pmos of dsm2's sizes on a coarse grid at tt, 27 C,
with the kit's binary (kit/), the limited copy (copy/), and the kit's binary with the devices 1 % wider
(changed/), which the check must fail. Needs ngspice, the kit and build/standin/psp103_limited.osdi:

    PYTHONPATH=. python3 tests/cases/standin/make_identity_case.py

The tables in this folder were written by it.
"""

import shutil
import tempfile
from pathlib import Path

from meshsizer.standin import identity_runs

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
PLAN = {"supply": 3.6, "gate_step": 0.6, "drain_step": 0.6, "drain_past_bulk": 0.3, "source_offsets": [0.0, 1.5]}
QUANTITIES = ["ids", "gm", "gds", "cgg", "cdd"]


def devices(width):
    return [{"index": 0, "model": "sg13_hv_nmos", "kind": "nmos", "params": f"w={width}u l=0.45u ng=1"},
            {"index": 1, "model": "sg13_hv_pmos", "kind": "pmos", "params": f"w={2 * width:g}u l=0.4u ng=1"}]


def main():
    osdi = ROOT / "build/standin/psp103_limited.osdi"
    for name, model, width in (("kit", "kit", 1.0), ("copy", "limited", 1.0), ("changed", "kit", 1.01)):
        text = identity_runs.template("identity_grid.sp.j2").render(
            corner="tt", temp=27, kinds=identity_runs.grid_kinds(PLAN), devices=devices(width),
            quantities=QUANTITIES, reltol=1e-7, vntol=1e-10, abstol=1e-16)
        with tempfile.TemporaryDirectory() as folder:
            identity_runs.run_deck(Path(folder), text, model, osdi)
            target = HERE / name
            target.mkdir(exist_ok=True)
            for table in sorted(Path(folder).glob("*.txt")):
                shutil.copy(table, target / table.name)


if __name__ == "__main__":
    main()
