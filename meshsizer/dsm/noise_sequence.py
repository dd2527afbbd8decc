"""Fixed-seed noise sequences, one sample a clock, whose spectrum over one period is the one asked for.

A sequence is a random-phase multisine: every bin of its period carries exactly the target power and
only the phases are drawn. A Gaussian draw would scatter the power of the 16 bins of a 4 kHz band in
a 4096-clock record by about 25 %, which would move the SNDR between seeds by more than the noise
figure itself. Its samples are still close to Gaussian, because every sample sums many bins. Two
sequences of independent phases would scatter the power of their sum in the same way, so sources
that are added share their phases a quarter turn apart.
"""

import numpy as np


class SequenceError(ValueError):
    pass


def check_length(clocks):
    if isinstance(clocks, bool) or not isinstance(clocks, (int, np.integer)) or clocks < 4 or clocks % 2:
        raise SequenceError(f"a sequence needs an even number of clocks, at least 4, not {clocks!r}")


def bin_frequencies(clocks, rate_hz):
    return np.arange(clocks // 2 + 1) * rate_hz / clocks


def shaped(clocks, rate_hz, frequency_hz, density_v2_hz, seed, quarter=False):
    """A sequence whose one-sided spectrum follows the density given (V^2/Hz against Hz, interpolated in
    its logarithm); bin 0 and the bin at half the rate are left empty. With quarter, every phase that the
    seed draws is turned by 90 degrees, so the sequence is orthogonal in every bin to the one drawn
    without, and the power of their sum is the sum of their powers."""
    check_length(clocks)
    if rate_hz <= 0:
        raise SequenceError(f"rate {rate_hz!r} is not positive")
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density_v2_hz = np.asarray(density_v2_hz, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.shape != density_v2_hz.shape or len(frequency_hz) < 2:
        raise SequenceError("the density needs two columns of equal length, at least two points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density_v2_hz))):
        raise SequenceError("the density holds a value that is not finite")
    if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
        raise SequenceError("the density's frequencies must be positive and rising")
    if np.any(density_v2_hz < 0):
        raise SequenceError("the density holds a negative value")

    bins = bin_frequencies(clocks, rate_hz)[1:-1]
    if bins[0] < frequency_hz[0] or bins[-1] > frequency_hz[-1]:
        raise SequenceError(f"the density covers {frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz, "
                            f"not the bins from {bins[0]:g} to {bins[-1]:g} Hz")
    density = np.exp(np.interp(np.log(bins), np.log(frequency_hz), np.log(np.maximum(density_v2_hz, 1e-300))))
    density[np.interp(np.log(bins), np.log(frequency_hz), density_v2_hz) <= 0] = 0.0

    # one-sided power of bin k is 2 |X_k|^2 / N^2, so |X_k| = N sqrt(P(f_k) df / 2)
    step = rate_hz / clocks
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins)) + (np.pi / 2 if quarter else 0.0)
    spectrum = np.zeros(clocks // 2 + 1, dtype=complex)
    spectrum[1:-1] = clocks * np.sqrt(density * step / 2) * np.exp(1j * phases)
    return np.fft.irfft(spectrum, clocks)


def white(clocks, seed, quarter=False):
    """Unit variance, flat up to half the rate but for its two empty bins."""
    check_length(clocks)
    sequence = shaped(clocks, 1.0, [0.5 / clocks, 0.5], [2.0, 2.0], seed, quarter)
    return sequence / np.sqrt(np.mean(sequence**2))


def differenced(sequence):
    """The first difference, taken around the period."""
    return np.asarray(sequence) - np.roll(sequence, 1)


def band_power(sequence, rate_hz, low_hz, high_hz):
    """One-sided power of the bins from low to high (both inclusive) over one whole period."""
    sequence = np.asarray(sequence, dtype=float)
    check_length(len(sequence))
    if not np.all(np.isfinite(sequence)):
        raise SequenceError("the sequence holds a value that is not finite")
    spectrum = np.fft.rfft(sequence)
    power = 2 * np.abs(spectrum) ** 2 / len(sequence) ** 2
    power[0] /= 2
    frequencies = bin_frequencies(len(sequence), rate_hz)
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    if not np.any(inside):
        raise SequenceError(f"no bin lies from {low_hz:g} to {high_hz:g} Hz")
    return float(np.sum(power[inside]))


def worst_bin_error(sequence, rate_hz, frequency_hz, density_v2_hz, low_hz, high_hz):
    """The largest |bin power / (density times bin width) - 1| over the bins from low to high."""
    sequence = np.asarray(sequence, dtype=float)
    check_length(len(sequence))
    if not np.all(np.isfinite(sequence)):
        raise SequenceError("the sequence holds a value that is not finite")
    power = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / len(sequence) ** 2
    frequencies = bin_frequencies(len(sequence), rate_hz)
    inside = (frequencies >= low_hz) & (frequencies <= high_hz) & (frequencies > 0)
    if not np.any(inside):
        raise SequenceError(f"no bin lies from {low_hz:g} to {high_hz:g} Hz")
    target = np.exp(np.interp(np.log(frequencies[inside]), np.log(frequency_hz), np.log(density_v2_hz))) * rate_hz / len(sequence)
    return float(np.max(np.abs(power[inside] / target - 1)))

