"""Ideal SNR of a delta-sigma modulator with an N-bit quantizer, after the K-Delta-1-Sigma slides."""

import math


def snr_db(order, osr, bits=1):
    """Peak SNR for a full-scale sine and the NTF (1 - z^-1)^order (slides "First Order DSM" and "Second-Order DSM")."""
    if order < 1 or osr < 1 or bits < 1:
        raise ValueError(f"order, OSR and bits must be at least 1, not {order}, {osr}, {bits}")
    shaping = 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1))
    return 6.02 * bits + 1.76 - shaping + (20 * order + 10) * math.log10(osr)


def bits_plain(snr):
    """SNR / 6.02, the convention of the first-order slide's 9.43 bits."""
    return snr / 6.02


def bits_sine(snr):
    """(SNR - 1.76) / 6.02, the convention of the second-order slide's 13.8 bits."""
    return (snr - 1.76) / 6.02


def effective_bits(order, osr, bits=1):
    """The slides' N_eff formula, N + (1.76 - 10 log10(pi^2M / (2M + 1))) / 6.02 + (M + 0.5) log2(OSR).

    Its constant holds the 1.76 dB of a sine, so it is SNR / 6.02 (0.566 and 1.85 on the slides).
    """
    shaping = 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1))
    return bits + (1.76 - shaping) / 6.02 + (order + 0.5) * math.log2(osr)
