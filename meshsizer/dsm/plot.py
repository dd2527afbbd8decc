"""Spectrum of the behavioural model's bitstream, as a PNG for the documents."""

import argparse
import datetime
import json
from pathlib import Path

import numpy as np

from meshsizer.dsm import fft, model

CLOCK, BAND = 1.024e6, 4e3


def draw(model_path, output, clocks=16384, signal_bin=43, noise_rms=4e-4):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    coefficients = json.loads(Path(model_path).read_text())["coefficients"]
    loop = model.Loop(**coefficients, noise_rms=noise_rms)
    bits = model.second_order(model.tone(clocks, signal_bin, 0.5, 512), loop)[512:]
    figures = fft.sndr(bits, signal_bin, BAND, CLOCK)
    power = fft.spectrum(bits)
    frequency = np.arange(len(power)) * CLOCK / clocks

    figure, axis = plt.subplots(figsize=(8, 4.5), constrained_layout=True)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / power.max()), linewidth=0.6)
    axis.axvline(BAND, color="grey", linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB under the signal bin)")
    axis.set_ylim(-140, 5)
    axis.grid(True, which="both", alpha=0.3)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    axis.set_title(
        f"model bitstream, a1 = {coefficients['a1']}, a2 = {coefficients['a2']}, -6 dBFS at {frequency[signal_bin]:.1f} Hz, "
        f"{clocks} clocks, Hann\n{noise_rms * 1e3:.1f} mV rms input noise, SNDR {figures['sndr_db']:.1f} dB in 4 kHz; "
        f"make model-plot, {stamp}",
        fontsize=9,
    )
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return figures


def main():
    parser = argparse.ArgumentParser(description="draw the spectrum of the model's bitstream")
    parser.add_argument("model")
    parser.add_argument("output")
    args = parser.parse_args()
    figures = draw(args.model, args.output)
    print(f"{args.output}: SNDR {figures['sndr_db']:.1f} dB")


if __name__ == "__main__":
    main()
