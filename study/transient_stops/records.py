"""Clocks reached, stop and SNDR of dsm2 sndr runs, beside the behavioural model's SNDR for the same input."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "study" / "simulation_cost"))

import dsm2_runs  # noqa: E402
from meshsizer.dsm import fft, model, sndr_post  # noqa: E402


def ideal(bench, warmup, clocks):
    """The model's bits for the bench's input, sampled where the deck samples it, after the warm-up."""
    period = bench["period_s"]
    times = (np.arange(warmup + clocks) + 1) * period - bench["sample_before_s"]
    frequency = bench["signal_bin"] / (bench["clocks"] * period)
    u = 2 * bench["amplitude_v"] * np.sin(2 * np.pi * frequency * times)
    c = bench["coefficients"]
    loop = model.Loop(a1=c["a1"], b1=1.0, a2=c["a2"], b2=c["b2"], reference=bench["reference_span_v"])
    return model.second_order(u, loop)[warmup:]


def figures(folder, bench):
    """The stop and cost that dsm2_runs reads from the log, and for a complete record its SNDR, read by the
    bench's own post script, beside the model's."""
    folder = Path(folder)
    log = (folder / "deck.log").read_text(errors="replace")
    found = {"run": folder.name, **dsm2_runs.figures(log, bench["period_s"], bench["warmup_clocks"] + bench["clocks"] + 0.5)}
    if found["stopped_at_node"]:
        return found
    bits = sndr_post.read_samples(folder / "sndr_samples.txt", bench["clocks"], bench["clock_hz"])
    circuit = fft.sndr(bits, bench["signal_bin"], bench["band_hz"], bench["clock_hz"], clocks=bench["clocks"])
    reference = fft.sndr(ideal(bench, bench["warmup_clocks"], bench["clocks"]), bench["signal_bin"],
                         bench["band_hz"], bench["clock_hz"], clocks=bench["clocks"])
    found.update({"sndr_db": circuit["sndr_db"], "sfdr_db": circuit["sfdr_db"], "bits": circuit["bits"],
                  "ideal_sndr_db": reference["sndr_db"], "ones_fraction": float(np.mean(bits > 0))})
    return found


def main():
    parser = argparse.ArgumentParser(description="figures of dsm2 sndr runs")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--sizing", default=str(ROOT / "build/sizing/dsm2.json"))
    args = parser.parse_args()
    bench = json.loads(Path(args.sizing).read_text())["bench"]
    for folder in args.folders:
        print(json.dumps({key: (round(value, 3) if isinstance(value, float) and math.isfinite(value) else value)
                          for key, value in figures(folder, bench).items()}))


if __name__ == "__main__":
    main()
