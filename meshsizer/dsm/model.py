"""Sample-by-sample models of the first- and second-order 1-bit modulators.

Both integrators of dsm2 sample on phase 1 and integrate on phase 2, so each is a delaying
integrator. The comparator decides on the second integrator's output during phase 1 and the
register holds that bit through phase 2, where both DACs use it, so the loop has no more delay
than the two integrators. Signals are differential volts, and the DAC gives plus or minus the
reference span VREFP - VREFN.
"""

from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    """Coefficients and non-idealities of the Boser-Wooley loop."""

    a1: float = 0.5            # int1 gain from the input, Cs1/Ci1
    b1: float = 1.0            # int1 gain from the DAC, relative to a1
    a2: float = 0.5            # int2 gain from int1, Cs2/Ci2
    b2: float = 1.0            # int2 gain from the DAC, relative to a2
    reference: float = 1.0     # VREFP - VREFN
    gain: float = np.inf       # OTA DC gain, both integrators
    settling: float = 0.0      # fraction of each step left unsettled
    limit: float = np.inf      # differential output range of each integrator, +/-
    noise_rms: float = 0.0     # white input noise, kT/C and OTA, V rms per sample
    flicker_rms: float = 0.0   # 1/f input noise, V rms per sample over the record
    offset: float = 0.0        # comparator offset
    hysteresis: float = 0.0    # comparator hysteresis, full width
    seed: int = 7


def leak(coefficient, gain):
    """Pole and gain of an SC integrator with a finite-gain OTA."""
    if np.isinf(gain):
        return 1.0, coefficient
    pole = (1 + 1 / gain) / (1 + (1 + coefficient) / gain)
    return pole, coefficient / (1 + (1 + coefficient) / gain)


def input_noise(loop, count):
    rng = np.random.default_rng(loop.seed)
    noise = loop.noise_rms * rng.standard_normal(count)
    if loop.flicker_rms > 0:
        # 1/f shaping of white noise in the frequency domain
        spectrum = np.fft.rfft(rng.standard_normal(count))
        frequency = np.arange(len(spectrum))
        spectrum[1:] /= np.sqrt(frequency[1:])
        spectrum[0] = 0
        pink = np.fft.irfft(spectrum, count)
        noise += loop.flicker_rms * pink / np.std(pink)
    return noise


def second_order(u, loop=None, states=False):
    """Bitstream of the Boser-Wooley loop for the input samples u (volts, differential)."""
    loop = loop or Loop()
    u = np.asarray(u, dtype=float) + input_noise(loop, len(u))
    pole1, gain1 = leak(loop.a1, loop.gain)
    pole2, gain2 = leak(loop.a2, loop.gain)
    kept = 1 - loop.settling
    limit, threshold, offset = loop.limit, loop.hysteresis / 2, loop.offset
    b1_ref, b2_ref = loop.b1 * loop.reference, loop.b2 * loop.reference
    v1 = v2 = 0.0
    bit = 1.0
    bits = np.empty(len(u))
    trace = np.empty((len(u), 2)) if states else None
    for n, sample in enumerate(u.tolist()):
        # phase 1: the comparator decides on int2 while both integrators sample
        decision = v2 + offset
        if decision > threshold:
            bit = 1.0
        elif decision < -threshold:
            bit = -1.0
        bits[n] = bit
        if states:
            trace[n] = v1, v2

        # phase 2: both integrate with the registered bit
        step1 = gain1 * (sample - b1_ref * bit) * kept
        step2 = gain2 * (v1 - b2_ref * bit) * kept
        v1 = min(max(pole1 * v1 + step1, -limit), limit)
        v2 = min(max(pole2 * v2 + step2, -limit), limit)
    return (bits, trace) if states else bits


def first_order(u, reference=1.0):
    v = 0.0
    bits = np.empty(len(u))
    for n, sample in enumerate(np.asarray(u, dtype=float)):
        bit = 1.0 if v > 0 else -1.0
        bits[n] = bit
        v += sample - bit * reference
    return bits


def linear_response(loop, u, e):
    """Output of the loop with the comparator replaced by its linear gain plus an added error e."""
    gain = 1 / (loop.a1 * loop.a2 * loop.b1)
    v1 = v2 = 0.0
    y = np.empty(len(u))
    for n in range(len(u)):
        y[n] = gain * v2 + e[n]
        v1, v2 = v1 + loop.a1 * (u[n] - loop.b1 * y[n]), v2 + loop.a2 * (v1 - loop.b2 * y[n])
    return y


def tone(clocks, signal_bin, amplitude, warmup=0, phase=0.0):
    """A coherent sine for a record of clocks samples, preceded by warmup samples of the same sine."""
    n = np.arange(-warmup, clocks)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / clocks + phase)
