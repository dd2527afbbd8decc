import numpy as np
import pytest

from meshsizer.dsm import noise_sequence

RATE = 1.024e6
CLOCKS = 4096
FREQUENCY = np.geomspace(10, 1e7, 300)
WHITE = np.full_like(FREQUENCY, 8e-16)
FLICKER = 1e-12 / FREQUENCY
# the generator puts the target into every bin, so its own error is rounding
TOLERANCE = 1e-6


def error(sequence, density):
    return noise_sequence.worst_bin_error(sequence, RATE, FREQUENCY, density, RATE / CLOCKS, 4e3)


@pytest.mark.parametrize("density", [WHITE, FLICKER], ids=["white", "flicker"])
def test_spectrum_follows_its_target(density):
    sequence = noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, density, 7)
    assert error(sequence, density) < TOLERANCE
    in_band = noise_sequence.band_power(sequence, RATE, RATE / CLOCKS, 4e3)
    bins = np.arange(1, 17) * RATE / CLOCKS
    assert in_band == pytest.approx(np.sum(np.interp(bins, FREQUENCY, density)) * RATE / CLOCKS, rel=1e-3)


@pytest.mark.parametrize("density", [WHITE, FLICKER], ids=["white", "flicker"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_in_power_fails(density, factor):
    sequence = noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, density, 7)
    assert error(sequence * np.sqrt(factor), density) > 0.4
    assert error(noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, density * factor, 7), density) > 0.4


def test_hand_calculation_of_white_noise():
    # one-sided density 2 sigma^2 / fs: 16 bins of 250 Hz hold 4000 Hz of it
    sequence = noise_sequence.white(CLOCKS, 3)
    assert np.mean(sequence**2) == pytest.approx(1.0)
    assert noise_sequence.band_power(sequence, RATE, 200, 4e3) == pytest.approx(2 / RATE * 4000, rel=2e-3)


def test_first_difference_shapes_white_noise():
    sequence = noise_sequence.differenced(noise_sequence.white(CLOCKS, 3))
    # |1 - exp(-j w)|^2 = 4 sin^2(w / 2), at bin 16 about 0.0096 of the flat level
    flat = 2 / RATE * RATE / CLOCKS
    assert noise_sequence.band_power(sequence, RATE, 3900, 4e3) == pytest.approx(
        flat * 4 * np.sin(np.pi * 16 / CLOCKS) ** 2, rel=1e-3)


def test_fixed_seed_gives_identical_sequences():
    first = noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, FLICKER, 11)
    assert np.array_equal(first, noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, FLICKER, 11))
    assert not np.allclose(first, noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, FLICKER, 12))


@pytest.mark.parametrize("frequency, density, match", [
    (FREQUENCY, np.where(FREQUENCY > 1e3, np.nan, FLICKER), "not finite"),
    (FREQUENCY, -FLICKER, "negative"),
    (FREQUENCY[::-1], FLICKER, "rising"),
    (FREQUENCY[:5], FLICKER, "equal length"),
    (FREQUENCY[FREQUENCY > 1e3], FLICKER[FREQUENCY > 1e3], "covers"),
])
def test_garbled_density_fails(frequency, density, match):
    with pytest.raises(noise_sequence.SequenceError, match=match):
        noise_sequence.shaped(CLOCKS, RATE, frequency, density, 1)


@pytest.mark.parametrize("clocks", [4095, 2, 4.0, True])
def test_bad_length_fails(clocks):
    with pytest.raises(noise_sequence.SequenceError, match="even number"):
        noise_sequence.white(clocks, 1)


def test_sequence_that_is_not_finite_fails():
    sequence = noise_sequence.white(CLOCKS, 1)
    sequence[5] = np.nan
    with pytest.raises(noise_sequence.SequenceError, match="not finite"):
        noise_sequence.band_power(sequence, RATE, 200, 4e3)


def test_a_quarter_turn_adds_in_power():
    white = noise_sequence.white(CLOCKS, 5)
    # flicker scaled to about the white sequence's power in the band
    flicker = np.sqrt(2.3e9) * noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, FLICKER, 5, quarter=True)
    power = [noise_sequence.band_power(x, RATE, 200, 4e3) for x in (white, flicker, white + flicker)]
    assert power[2] == pytest.approx(power[0] + power[1], rel=1e-9)
    # phases drawn apart leave a cross term in a band of 16 bins
    apart = np.sqrt(2.3e9) * noise_sequence.shaped(CLOCKS, RATE, FREQUENCY, FLICKER, 6)
    assert noise_sequence.band_power(white + apart, RATE, 200, 4e3) != pytest.approx(power[0] + power[1], rel=0.01)
