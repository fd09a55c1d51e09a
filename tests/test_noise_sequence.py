import numpy as np
import pytest

from kitad import noise_sequence
from kitad.waveforms import MeasurementError

RATE = noise_sequence.RATE
LENGTH = noise_sequence.RECORD
# white 40 nV/sqrt(Hz) with a 200 Hz flicker corner
FREQUENCY = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]
DENSITY = [float(4e-8 * np.sqrt(1 + 200 / f)) for f in FREQUENCY]
SEEDS = range(8)


def measured_rms(density, low, high, seeds=SEEDS):
    """rms in the bins from low to high, power averaged over seeds, and the band those bins cover."""
    bins = np.fft.rfftfreq(LENGTH, 1 / RATE)
    chosen = (bins >= low) & (bins <= high)
    power = 0.0
    for seed in seeds:
        spectrum = np.fft.rfft(noise_sequence.sequence(FREQUENCY, density, LENGTH, seed))
        power += np.sum(np.abs(spectrum[chosen]) ** 2) * 2 / LENGTH ** 2
    width = RATE / LENGTH
    return np.sqrt(power / len(seeds)), bins[chosen][0] - width / 2, bins[chosen][-1] + width / 2


@pytest.mark.parametrize("low, high, tolerance", [(1, 2000, 0.03), (10, 100, 0.07), (100, 1000, 0.03),
                                                  (1000, 2000, 0.03)])
def test_band_rms_follows_the_table(low, high, tolerance):
    rms, start, stop = measured_rms(DENSITY, low, high)
    expected = noise_sequence.band_rms(FREQUENCY, DENSITY, start, stop)
    assert rms == pytest.approx(expected, rel=tolerance)


def test_in_band_rms_figure():
    # 40 nV with a 200 Hz corner, integrated in closed form over each decade's log-log line
    assert noise_sequence.band_rms(FREQUENCY, DENSITY, 1, 2000) * 1e6 == pytest.approx(2.44, abs=0.01)
    assert noise_sequence.band_rms([1, 1e5], [1e-7, 1e-7], 1, 2001) * 1e6 == pytest.approx(4.472, abs=0.001)


def test_factor_of_two_is_caught():
    rms, start, stop = measured_rms([2 * value for value in DENSITY], 1, 2000, seeds=SEEDS[:2])
    expected = noise_sequence.band_rms(FREQUENCY, DENSITY, start, stop)
    assert rms / expected == pytest.approx(2, rel=0.05)


def test_same_seed_same_sequence():
    first = noise_sequence.sequence(FREQUENCY, DENSITY, 1000, 7)
    again = noise_sequence.sequence(FREQUENCY, DENSITY, 1000, 7)
    other = noise_sequence.sequence(FREQUENCY, DENSITY, 1000, 8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    # a short run sees the first samples of a long one
    assert np.array_equal(first[:320], noise_sequence.sequence(FREQUENCY, DENSITY, 320, 7))


def test_slope_below_and_hold_above_the_table():
    frequency = [10.0, 100.0, 1000.0]
    density = [3e-7, 1e-7, 5e-8]
    points = noise_sequence.density_at(frequency, density, [1.0, 10.0, 31.6227766, 1e4, 1e5])
    # the lowest decade falls as f^-0.477, continued to 1 Hz; the last value is held
    assert points == pytest.approx([9e-7, 3e-7, np.sqrt(3e-7 * 1e-7), 5e-8, 5e-8], rel=1e-6)


def test_rising_density_below_the_table():
    points = noise_sequence.density_at([10.0, 100.0], [1e-8, 2e-8], [1.0])
    assert points == pytest.approx([5e-9], rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    ([10.0, 1.0, 100.0], [1e-7, 1e-7, 1e-7]),
    ([1.0, 10.0, 10.0], [1e-7, 1e-7, 1e-7]),
    ([1.0, 10.0], [1e-7, -1e-7]),
    ([1.0, 10.0], [1e-7, 0.0]),
    ([0.0, 10.0], [1e-7, 1e-7]),
    ([1.0, 10.0], [1e-7, float("nan")]),
    ([1.0, 10.0, 100.0], [1e-7, 1e-7]),
    ([1.0], [1e-7]),
    ([], []),
    ([1.0, "ten"], [1e-7, 1e-7]),
    (None, [1e-7, 1e-7]),
])
def test_garbled_table_raises(frequency, density):
    with pytest.raises(MeasurementError):
        noise_sequence.sequence(frequency, density, 100, 1)


def test_empty_sequence_raises():
    with pytest.raises(MeasurementError):
        noise_sequence.sequence(FREQUENCY, DENSITY, 0, 1)
