"""gm/ID design charts of the hv devices, as PNG files for the documents."""

import argparse
from pathlib import Path

import numpy as np

from meshsizer.gmid.lookup import load

# the typical corner and the specification's two extremes, each at its own temperature
CASES = [("tt", 27, "-"), ("ss", 125, "--"), ("ff", -40, ":")]
VDS = 1.0


def panels(table):
    """Each chart as (title, unit, function of the curves at one L)."""
    return [
        ("ID/W", "A/um", lambda curves, length: curves["id_w"]),
        ("gm/gds", "", lambda curves, length: curves["gm_gds"]),
        ("fT", "Hz", lambda curves, length: curves["ft"]),
        ("input noise x WL at 1 kHz", "V^2 um^2/Hz",
         lambda curves, length: curves["noise_low_w"] * table.sweep_width_um / np.maximum(curves["gm_id"] * curves["id"], 1e-30) ** 2
         * table.sweep_width_um * length),
    ]


def draw(tables, device, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = load(tables, device)
    figure, axes = plt.subplots(2, 2, figsize=(10, 8), constrained_layout=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(table.axes[1])))
    for axis, (title, unit, quantity) in zip(axes.flat, panels(table)):
        for corner, temp, style in CASES:
            for colour, length in zip(colours, table.axes[1]):
                curves = table.curves(corner, temp, length, VDS)
                peak = int(np.argmax(curves["gm_id"]))
                keep = slice(peak, None)
                label = f"L = {length:g} um" if corner == "tt" else None
                axis.semilogy(curves["gm_id"][keep], quantity(curves, length)[keep], style, color=colour, label=label)
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(f"{title} ({unit})" if unit else title)
        axis.set_xlim(3, 28)
        axis.grid(True, which="both", alpha=0.3)
    axes.flat[0].legend(fontsize=8)
    figure.suptitle(
        f"{device}, VDS = {VDS} V, VSB = 0: tt 27 C solid, ss 125 C dashed, ff -40 C dotted\n"
        f"{table.run}; drawn by make charts",
        fontsize=9,
    )
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return output


def main():
    parser = argparse.ArgumentParser(description="draw the gm/ID charts")
    parser.add_argument("tables")
    parser.add_argument("folder")
    args = parser.parse_args()
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        print(draw(args.tables, device, Path(args.folder) / f"{device}.png"))


if __name__ == "__main__":
    main()
