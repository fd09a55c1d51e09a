"""Decisions of the modulator and their mean."""
import numpy as np

from .waveforms import MeasurementError

# 1.024 MHz bench clock, first rising edge 10 ns into the run
PERIOD = 1 / 1.024e6
FIRST_EDGE = 10e-9


def decisions(time, output, high, cycles, period=PERIOD, first_edge=FIRST_EDGE, phase=0.9):
    """The decision of each clock cycle as +1 or -1, read late in the cycle it was made in.

    high is the logic level of the output (DVDD for DOUT), cut at its half.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.size < 2:
        raise MeasurementError("time and output must be equal arrays of two or more points")
    if high <= 0:
        raise MeasurementError(f"logic level {high} V is not positive")
    instants = first_edge + (np.arange(cycles) + phase) * period
    if instants[-1] > time[-1]:
        raise MeasurementError(f"run ends at {time[-1] * 1e6:.2f} us, before cycle {cycles}")
    levels = np.interp(instants, time, output)
    return np.where(levels > high / 2, 1, -1)


def mean_of_last(values, count=300):
    """Mean of the last count decisions."""
    values = np.asarray(values)
    if values.size < count:
        raise MeasurementError(f"{values.size} decisions, fewer than {count}")
    return float(np.mean(values[-count:]))


def _crossings(time, values, level, rising_only=False):
    """Instants at which values cross level, interpolated, rising ones alone if asked."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising_only:
        index = index[above[index + 1]]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_margins(time, data, clock, high, start, stop):
    """Least setup and hold of data around the rising clock edges from start to stop, in seconds.

    Setup runs from the last data change before an edge, hold from the edge to the next change.
    Edges with no change on one side count on the other side only.
    """
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not time.shape == data.shape == clock.shape or time.size < 2:
        raise MeasurementError("time, data and clock must be equal arrays of two or more points")
    edges = _crossings(time, clock, high / 2, rising_only=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    changes = _crossings(time, data, high / 2)
    if edges.size == 0:
        raise MeasurementError("the clock has no rising edge in the window")
    if changes.size == 0:
        raise MeasurementError("the data never changes, so no margin can be taken")
    position = np.searchsorted(changes, edges)
    before = position > 0
    after = position < changes.size
    if not before.any() or not after.any():
        raise MeasurementError("no data change on one side of every clock edge")
    setup = np.min(edges[before] - changes[position[before] - 1])
    hold = np.min(changes[position[after]] - edges[after])
    return float(setup), float(hold)
