"""Fourier coefficients of a block's response to a tone, and its harmonic distortion."""
from collections import namedtuple

import numpy as np

from .waveforms import MeasurementError

# the specification's tone: 12.5 mV peak at 200 Hz
AMPLITUDE = 0.0125
FREQUENCY = 200.0
HARMONICS = 10

Response = namedtuple("Response", "cosine sine")


def _integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def response(time, values, frequency=FREQUENCY, harmonics=HARMONICS):
    """Coefficients of values over the last whole period of the tone.

    values(t) = cosine[0] + sum over k of cosine[k] cos(2 pi k f t) + sine[k] sin(2 pi k f t),
    with t counted from the start of the tone, so that sine[1] is the in-phase fundamental.
    A straight-line drift across the period is taken out first, so a run that has not quite
    settled does not leak into the low harmonics.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasurementError("time and values must be equal arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a time or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    if not frequency > 0 or harmonics < 2:
        raise MeasurementError(f"tone of {frequency} Hz with {harmonics} harmonics")
    period = 1 / frequency
    stop = time[-1]
    start = stop - period
    if start < time[0]:
        raise MeasurementError(f"the run covers {(stop - time[0]) * 1e3:.3f} ms, less than a period")
    # a period of the tone needs 20 points of its highest harmonic
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 20 * harmonics:
        raise MeasurementError(f"{np.count_nonzero(inside)} points in the period, too few for {harmonics} harmonics")

    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    samples = samples - (samples[-1] - samples[0]) * (points - start) / period

    omega = 2 * np.pi * frequency
    cosine, sine = [], []
    for k in range(harmonics + 1):
        scale = (1 if k == 0 else 2) / period
        cosine.append(scale * _integral(points, samples * np.cos(k * omega * points)))
        sine.append(scale * _integral(points, samples * np.sin(k * omega * points)))
    sine[0] = 0.0
    return Response(cosine, sine)


def check_applied(time, values):
    """Fails unless values carry the specification's tone, in phase with sin(2 pi f t)."""
    applied = response(time, values)
    size = magnitudes(applied)[1]
    if abs(size - AMPLITUDE) > 0.01 * AMPLITUDE or applied.sine[1] <= 0:
        raise MeasurementError(f"the applied tone reads {size * 1e3:.4f} mV, not {AMPLITUDE * 1e3} mV in phase")
    return size


def magnitudes(coefficients):
    return np.hypot(coefficients.cosine, coefficients.sine)


def distortion_db(coefficients, first=2, last=None):
    """Harmonics first to last together, in dB against the fundamental."""
    size = magnitudes(coefficients)
    last = len(size) - 1 if last is None else last
    if not 2 <= first <= last < len(size):
        raise MeasurementError(f"harmonics {first} to {last} of {len(size) - 1}")
    if not size[1] > 0:
        raise MeasurementError("no fundamental in the response")
    harmonics = np.sqrt(np.sum(size[first:last + 1] ** 2))
    if not harmonics > 0:
        raise MeasurementError("the harmonics are exactly zero, which no simulation gives")
    return float(20 * np.log10(harmonics / size[1]))
