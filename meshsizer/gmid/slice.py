"""A small slice of a gm/ID table, committed for the lookup tests."""

import argparse
from pathlib import Path

import numpy as np

from meshsizer.gmid.sweep import QUANTITIES


def cut(source, output, corner, temps, lengths, vds, vsb):
    data = dict(np.load(source, allow_pickle=False))
    picks = {
        "corners": [list(data["corners"]).index(corner)],
        "temperatures": [list(data["temperatures"]).index(value) for value in temps],
        "lengths_um": [list(data["lengths_um"]).index(value) for value in lengths],
        "vds": [list(data["vds"]).index(value) for value in vds],
        "vsb": [list(data["vsb"]).index(value) for value in vsb],
    }
    piece = dict(data)
    for axis, index in picks.items():
        piece[axis] = data[axis][index]
    # every other VGS point in single precision keeps the committed file small
    piece["vgs"] = data["vgs"][::2]
    for q in QUANTITIES:
        values = data[q]
        for position, axis in enumerate(picks):
            values = np.take(values, picks[axis], axis=position)
        piece[q] = values[..., ::2].astype(np.float32)
    piece["run"] = np.array(f"{data['run']}; slice written by meshsizer.gmid.slice")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(output, **piece)


def main():
    parser = argparse.ArgumentParser(description="cut a small slice out of a gm/ID table")
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", type=float, nargs="+", default=[27.0, 125.0])
    parser.add_argument("--lengths", type=float, nargs="+", default=[1.0, 2.0])
    parser.add_argument("--vds", type=float, nargs="+", default=[0.5, 1.0])
    parser.add_argument("--vsb", type=float, nargs="+", default=[0.0, 0.5])
    args = parser.parse_args()
    cut(args.source, args.output, args.corner, args.temps, args.lengths, args.vds, args.vsb)


if __name__ == "__main__":
    main()
