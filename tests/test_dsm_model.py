import numpy as np
import pytest

from meshsizer.dsm import fft, model, snr

CLOCK, BAND = 1.024e6, 4e3


def record(clocks, signal_bin, amplitude, loop, warmup=512):
    return model.second_order(model.tone(clocks, signal_bin, amplitude, warmup), loop)[warmup:]


@pytest.mark.parametrize("loop", [model.Loop(), model.Loop(a1=0.25, a2=0.25, b2=0.5)])
def test_linearised_loop_gives_second_order_ntf_and_delayed_stf(loop):
    impulse = np.zeros(8)
    impulse[0] = 1
    assert np.allclose(model.linear_response(loop, np.zeros(8), impulse), [1, -2, 1, 0, 0, 0, 0, 0])
    assert np.allclose(model.linear_response(loop, impulse, np.zeros(8)), [0, 0, 1, 0, 0, 0, 0, 0])


def test_broken_dac_weight_changes_the_ntf():
    impulse = np.zeros(8)
    impulse[0] = 1
    response = model.linear_response(model.Loop(a1=0.25, a2=0.25, b2=1.0), np.zeros(8), impulse)
    assert not np.allclose(response, [1, -2, 1, 0, 0, 0, 0, 0])


def test_scaled_loops_give_the_same_bits_and_proportional_states():
    n = np.arange(4096)
    u = 0.5 * np.sin(2 * np.pi * 11 * n / 4096)
    bits_a, states_a = model.second_order(u, model.Loop(a1=1, a2=1, b2=2), states=True)
    bits_b, states_b = model.second_order(u, model.Loop(a1=0.25, a2=0.5, b2=0.5), states=True)
    assert np.array_equal(bits_a, bits_b)
    assert np.allclose(states_b[:, 0], 0.25 * states_a[:, 0])
    assert np.allclose(states_b[:, 1], 0.125 * states_a[:, 1])


def test_register_adds_no_delay():
    # the bit decided on v2 in a clock feeds back in that same clock's integration
    loop = model.Loop()
    u = np.full(3, 0.3)
    bits, states = model.second_order(u, loop, states=True)
    assert bits[0] == 1.0
    assert states[1, 0] == pytest.approx(0.5 * (0.3 - 1.0))


def test_finite_gain_leak_by_hand():
    pole, gain = model.leak(0.25, 1000)
    assert pole == pytest.approx(1.001 / 1.00125)
    assert gain == pytest.approx(0.25 / 1.00125)
    assert model.leak(0.25, np.inf) == (1.0, 0.25)


def test_first_order_bit_density_follows_a_dc_input():
    bits = model.first_order(np.full(4000, 0.3))
    assert bits.mean() == pytest.approx(0.3, abs=0.01)


def test_comparator_flips_only_outside_its_hysteresis_and_offset():
    n = np.arange(2000)
    u = 0.5 * np.sin(2 * np.pi * 7 * n / 2000)
    loop = model.Loop(hysteresis=0.1, offset=0.02)
    bits, states = model.second_order(u, loop, states=True)
    flips = np.flatnonzero(np.diff(bits)) + 1
    assert len(flips) > 100
    decisions = states[flips, 1] + 0.02
    assert np.all(np.abs(decisions) > 0.05)
    assert np.all(np.sign(decisions) == bits[flips])
    assert not np.array_equal(bits, model.second_order(u, model.Loop()))


# Slide values at OSR 64, each with the bit convention that reproduces it
def test_first_order_slide_values():
    value = snr.snr_db(1, 64)
    assert value == pytest.approx(56.80, abs=0.01)
    assert snr.bits_plain(value) == pytest.approx(9.43, abs=0.01)
    assert snr.effective_bits(1, 64) == pytest.approx(9.43, abs=0.01)


def test_second_order_slide_snr_and_effective_bits():
    value = snr.snr_db(2, 64)
    assert value == pytest.approx(85.19, abs=0.01)
    assert snr.effective_bits(2, 64) == pytest.approx(14.15, abs=0.01)
    assert snr.bits_plain(value) == pytest.approx(14.15, abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: (85.19 - 1.76) / 6.02 is 13.86 bits, the slide prints 13.8")
def test_second_order_slide_bits_to_a_hundredth():
    assert snr.bits_sine(snr.snr_db(2, 64)) == pytest.approx(13.8, abs=0.01)


def test_second_order_slide_bits_as_printed():
    # the slide's 13.8 is the sine convention cut to one decimal
    assert int(snr.bits_sine(snr.snr_db(2, 64)) * 10) / 10 == 13.8


def test_snr_formula_rejects_nonsense():
    with pytest.raises(ValueError):
        snr.snr_db(0, 64)


def test_simulated_peak_sqnr_against_the_formula():
    # The formula assumes a quantizer of gain 1 with noise of step^2/12 and a full-scale input.
    # The 1-bit loop overloads near -1 dBFS and settles on an effective comparator gain of about
    # 2.5 instead of 4, which raises the in-band noise by about 4 dB, so its peak lies 10 to 16 dB
    # under the formula. Doubling the OSR must still add close to the formula's 15.05 dB.
    peaks = {}
    for osr, clocks in ((64, 16384), (128, 32768)):
        band = CLOCK / (2 * osr)
        levels = np.arange(-8, -1.5, 1.0)
        peaks[osr] = max(
            fft.sndr(record(clocks, 29, 10 ** (level / 20), model.Loop()), 29, band, CLOCK)["sndr_db"] for level in levels
        )
        assert snr.snr_db(2, osr) - 17 <= peaks[osr] <= snr.snr_db(2, osr) - 8
    assert peaks[128] - peaks[64] == pytest.approx(50 * np.log10(2), abs=3)


def test_fft_against_a_hand_value():
    clocks, signal_bin, amplitude, sigma = 4096, 11, 0.5, 1e-3
    rng = np.random.default_rng(3)
    n = np.arange(clocks)
    samples = amplitude * np.sin(2 * np.pi * signal_bin * n / clocks) + sigma * rng.standard_normal(clocks)
    # white noise puts sigma^2 / (N/2) in each bin, and 12 of the band's bins 2 to 16 count as noise
    band = int(BAND * clocks / CLOCK)
    noise_bins = band - 1 - 3
    hand = 10 * np.log10((amplitude**2 / 2) / (sigma**2 * noise_bins / (clocks / 2)))
    assert fft.sndr(samples, signal_bin, BAND, CLOCK)["sndr_db"] == pytest.approx(hand, abs=0.5)


def test_constant_bitstream_gives_finite_low_sndr():
    value = fft.sndr(np.ones(4096), 3, BAND, CLOCK)["sndr_db"]
    assert np.isfinite(value)
    assert value < 0


def test_fft_rejects_bad_records():
    bits = np.sign(np.sin(np.arange(4096)))
    with pytest.raises(fft.SpectrumError, match="asked for"):
        fft.sndr(bits, 3, BAND, CLOCK, clocks=4097)
    with pytest.raises(fft.SpectrumError, match="prime"):
        fft.sndr(bits, 9, BAND, CLOCK)
    with pytest.raises(fft.SpectrumError, match="prime"):
        fft.sndr(bits, 17, BAND, CLOCK)
    with pytest.raises(fft.SpectrumError, match="prime"):
        fft.sndr(bits, 2, BAND, CLOCK)
    broken = bits.copy()
    broken[7] = np.nan
    with pytest.raises(fft.SpectrumError, match="finite"):
        fft.sndr(broken, 3, BAND, CLOCK)
    with pytest.raises(fft.SpectrumError, match="short"):
        fft.sndr(bits[:10], 3, BAND, CLOCK)


def noisy_pair(window):
    # input noise at the level of an 80 dB design at -6 dBFS (0.4 mV rms, 1/128 of it in band)
    loop = model.Loop(noise_rms=4e-4)
    short = fft.sndr(record(4096, 11, 0.5, loop), 11, BAND, CLOCK, window=window)["sndr_db"]
    long = fft.sndr(record(16384, 43, 0.5, loop), 43, BAND, CLOCK, window=window)["sndr_db"]
    return short, long


def test_record_lengths_agree_with_hann_window():
    short, long = noisy_pair("hann")
    assert abs(short - long) <= 3
    assert 74 <= long <= 82


def test_rectangular_window_on_the_same_bitstream():
    # The rectangular window agreed within 3 dB on this noisy bitstream too (79.1 and 79.4 dB
    # in the pytest run of 2026-12-23), so this records that it did not miss here.
    short, long = noisy_pair("rectangular")
    assert abs(short - long) <= 3


def test_rectangular_window_moves_with_the_input_phase():
    # Without input noise the loop is tonal, and a rectangular window lets the tones near fs/2
    # into the band: 43 to 87 dB over six phases of a 4096-clock record, against 84 to 90 dB
    # with the Hann window.
    spread = {}
    for window in ("hann", "rectangular"):
        values = []
        for k in range(6):
            u = model.tone(4096, 11, 0.5, 512, 2 * np.pi * k / 12)
            values.append(fft.sndr(model.second_order(u, model.Loop())[512:], 11, BAND, CLOCK, window=window)["sndr_db"])
        spread[window] = max(values) - min(values)
    assert spread["hann"] < 8
    assert spread["rectangular"] > 20
