"""Our gm/ID tables in pygmid's format: one pickled dict per device, corner and temperature."""

import argparse
import pickle
from pathlib import Path

import numpy as np

from meshsizer.gmid.lookup import load

# pygmid's names for our quantities; its arrays run over (L, VGS, VDS, VSB)
NAMES = {"ids": "ID", "gm": "GM", "gds": "GDS", "gmb": "GMB", "cgg": "CGG", "cgs": "CGS", "cgd": "CGD",
         "vth": "VT", "vdss": "VDSAT", "noise_low": "STH_LOW", "noise_high": "STH_HIGH"}


def export(tables, device, corner, temp, output):
    table = load(tables, device)
    corner_index = table.corners.index(corner)
    temp_index = list(table.axes[0]).index(temp)
    data = {
        "INFO": f"{device} at {corner}, {temp} C, from {table.run}",
        "L": table.axes[1],
        "VGS": table.vgs,
        "VDS": table.axes[2],
        "VSB": table.axes[3],
        "W": table.sweep_width_um,
        "NFING": 1,
    }
    for ours, theirs in NAMES.items():
        # ours run over (L, VDS, VSB, VGS)
        data[theirs] = np.transpose(table.raw[ours][corner_index, temp_index], (0, 3, 1, 2))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with open(output, "wb") as handle:
        pickle.dump(data, handle)
    return output


def main():
    parser = argparse.ArgumentParser(description="write gm/ID tables in pygmid's format")
    parser.add_argument("tables")
    parser.add_argument("output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        path = Path(args.output) / f"{device}_{args.corner}_{args.temp:g}C.pkl"
        export(args.tables, device, args.corner, args.temp, path)
        print(f"{path} written")


if __name__ == "__main__":
    main()
