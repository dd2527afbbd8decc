"""SNDR, SFDR and bits of a complete sndr record of dsm2, beside the behavioural model's on the same input."""

import numpy as np

from meshsizer.dsm import fft, model, sndr_post


def ideal(bench, warmup, clocks):
    """The model's bits for the bench's input, sampled where the deck samples it, after the warm-up."""
    period = bench["period_s"]
    times = (np.arange(warmup + clocks) + 1) * period - bench["sample_before_s"]
    frequency = bench["signal_bin"] / (bench["clocks"] * period)
    u = 2 * bench["amplitude_v"] * np.sin(2 * np.pi * frequency * times)
    c = bench["coefficients"]
    loop = model.Loop(a1=c["a1"], b1=1.0, a2=c["a2"], b2=c["b2"], reference=bench["reference_span_v"])
    return model.second_order(u, loop)[warmup:]


def record(samples, bench):
    """The figures of a record that holds all the bench's clocks, read by the bench's own post script;
    raises sndr_post.PostError for a record that is short or garbled."""
    bits = sndr_post.read_samples(samples, bench["clocks"], bench["clock_hz"])
    circuit = fft.sndr(bits, bench["signal_bin"], bench["band_hz"], bench["clock_hz"], clocks=bench["clocks"])
    reference = fft.sndr(ideal(bench, bench["warmup_clocks"], bench["clocks"]), bench["signal_bin"],
                         bench["band_hz"], bench["clock_hz"], clocks=bench["clocks"])
    return {"sndr_db": circuit["sndr_db"], "sfdr_db": circuit["sfdr_db"], "bits": circuit["bits"],
            "ideal_sndr_db": reference["sndr_db"], "ones_fraction": float(np.mean(bits > 0))}
