"""SNDR of a bitstream from a Hann-windowed coherent FFT."""

import argparse
import json
import math
import sys

import numpy as np

# A rectangular window let the shaped noise near fs/2 leak into the band and moved the SNDR of
# a 4096-clock record by up to 37 dB with the input phase, so only the Hann window is used.
FLOOR = 1e-30


class SpectrumError(ValueError):
    pass


def is_prime(number):
    return number >= 2 and all(number % k for k in range(2, math.isqrt(number) + 1))


def check_bin(signal_bin, clocks):
    """A prime input bin from 3 up to 13 bins of a 4096-clock record, scaled to the record length."""
    highest = 13 * clocks // 4096
    if not is_prime(signal_bin) or not 3 <= signal_bin <= highest:
        raise SpectrumError(f"input bin {signal_bin} must be a prime from 3 to {highest} for {clocks} clocks")


def spectrum(bits, window="hann"):
    bits = np.asarray(bits, dtype=float)
    if window == "hann":
        weights = np.hanning(len(bits) + 1)[:-1]
    elif window == "rectangular":
        weights = np.ones(len(bits))
    else:
        raise SpectrumError(f"unknown window {window}")
    power = np.abs(np.fft.rfft(bits * weights)) ** 2 / np.sum(weights**2)
    return np.maximum(power, FLOOR)


def sndr(bits, signal_bin, band_hz, clock_hz, clocks=None, window="hann"):
    """SNDR, SFDR and effective bits of a record whose input sits exactly at signal_bin."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 64:
        raise SpectrumError(f"a record of {bits.shape} samples is too short")
    if not np.all(np.isfinite(bits)):
        raise SpectrumError("the record holds values that are not finite")
    if clocks is not None and len(bits) != clocks:
        raise SpectrumError(f"the record holds {len(bits)} clocks, {clocks} were asked for")
    check_bin(signal_bin, len(bits))
    band = int(band_hz * len(bits) / clock_hz)
    if signal_bin + 1 > band:
        raise SpectrumError(f"input bin {signal_bin} lies outside the band of {band} bins")

    power = spectrum(bits, window)
    signal_bins = [signal_bin - 1, signal_bin, signal_bin + 1]
    noise_bins = [k for k in range(2, band + 1) if k not in signal_bins]
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    spur = max(power[noise_bins])
    ratio = 10 * math.log10(signal / noise)
    return {
        "sndr_db": ratio,
        "sfdr_db": 10 * math.log10(signal / spur),
        "bits": (ratio - 1.76) / 6.02,
        "signal_bin": signal_bin,
        "band_bins": band,
        "clocks": len(bits),
    }


def main():
    parser = argparse.ArgumentParser(description="SNDR of a bitstream, one value per line in the file")
    parser.add_argument("bitstream")
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--clocks", type=int, required=True)
    parser.add_argument("--band", type=float, default=4e3)
    parser.add_argument("--clock", type=float, default=1.024e6)
    args = parser.parse_args()
    try:
        bits = np.loadtxt(args.bitstream, ndmin=1)
        figures = sndr(bits, args.bin, args.band, args.clock, clocks=args.clocks)
    except (OSError, ValueError) as error:
        sys.exit(f"fft: {error}")
    for name in ("sndr_db", "sfdr_db", "bits"):
        print(f"{name} = {figures[name]:.4f}")
    print(json.dumps(figures), file=sys.stderr)


if __name__ == "__main__":
    main()
