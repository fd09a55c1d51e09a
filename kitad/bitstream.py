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
