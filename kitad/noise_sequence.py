"""Seeded input-referred noise sequence, one sample per clock period, from a .noise spectrum."""
import numpy as np

from .waveforms import MeasurementError

RATE = 1.024e6
# Every sequence is cut from one record of at least this length, so that a short run sees the
# same first samples as a long one and the record still resolves 1 Hz at the clock rate.
RECORD = 2 ** 20


def check_table(frequency, density):
    """The table as two float arrays, or MeasurementError if it can't be a one-sided spectrum."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"noise table is not numeric ({error})") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise table needs equal lists of two or more frequencies and densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise table holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise table frequencies must be positive and rising")
    if np.any(density <= 0):
        raise MeasurementError("noise table densities must be positive")
    return frequency, density


def density_at(frequency, density, points):
    """Density in V/sqrt(Hz) at points, interpolated log-log in the table.

    Below the table's lowest frequency the slope of its lowest decade (or of the whole table, if
    it spans less) is continued, because .noise of these circuits is flicker there. Above the
    highest frequency the last density is held.
    """
    frequency, density = check_table(frequency, density)
    points = np.asarray(points, dtype=float)
    log_f, log_d = np.log(frequency), np.log(density)
    decade = min(frequency[0] * 10, frequency[-1])
    slope = (np.interp(np.log(decade), log_f, log_d) - log_d[0]) / (np.log(decade) - log_f[0])
    log_points = np.log(np.maximum(points, 1e-300))
    values = np.interp(log_points, log_f, log_d)
    below = points < frequency[0]
    values[below] = log_d[0] + slope * (log_points[below] - log_f[0])
    return np.exp(values)


def band_rms(frequency, density, low, high, points=20001):
    """rms of the table's noise from low to high in Hz, integrated on a log grid."""
    grid = np.geomspace(low, high, points)
    power = density_at(frequency, density, grid) ** 2
    return float(np.sqrt(np.trapezoid(power * grid, np.log(grid))))


def sequence(frequency, density, count, seed, rate=RATE):
    """count samples of noise at rate with the table's one-sided density, from a fixed seed.

    White Gaussian noise is shaped in the frequency domain. Unit white noise at rate has a
    one-sided density of 2/rate, so each bin is scaled by sqrt(S rate / 2). DC is set to zero.
    """
    if count < 1:
        raise MeasurementError(f"noise sequence of {count} samples")
    length = max(RECORD, int(count))
    white = np.random.default_rng(seed).standard_normal(length)
    bins = np.fft.rfftfreq(length, 1 / rate)
    scale = np.zeros_like(bins)
    scale[1:] = density_at(frequency, density, bins[1:]) * np.sqrt(rate / 2)
    return np.fft.irfft(np.fft.rfft(white) * scale, length)[:count]
