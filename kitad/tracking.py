"""X-terminal tracking of a DDCC, Vx against Vy1 - Vy2 + Vy3."""
import numpy as np

from .bitstream import FIRST_EDGE, PERIOD
from .waveforms import MeasurementError


def tracking_error(vx, vy1, vy2, vy3):
    """Vx - (Vy1 - Vy2 + Vy3) at each point."""
    arrays = [np.asarray(vector, dtype=float) for vector in (vx, vy1, vy2, vy3)]
    if len({array.shape for array in arrays}) != 1:
        raise MeasurementError("terminal voltages of unequal length")
    vx, vy1, vy2, vy3 = arrays
    return vx - (vy1 - vy2 + vy3)


def settled_part(time, period=PERIOD, first_edge=FIRST_EDGE, skip=0.1):
    """True where a point lies past the first tenth (skip) of its clock period.

    Points before the first edge count as settled.
    """
    time = np.asarray(time, dtype=float)
    phase = np.mod(time - first_edge, period) / period
    return (time < first_edge) | (phase >= skip)


def worst_tracking(time, error, start, stop, period=PERIOD, first_edge=FIRST_EDGE, skip=0.1):
    """Largest abs(error) from start to stop, first tenth of each period left out."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape:
        raise MeasurementError("time and error of unequal length")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    chosen = (time >= start) & (time <= stop) & settled_part(time, period, first_edge, skip)
    if not np.any(chosen):
        raise MeasurementError("no point in the window")
    return float(np.max(np.abs(error[chosen])))


def settle_time(time, good, since):
    """Time from since until good holds to the end of the run, or None where it fails at the end.

    good is a boolean array over time; the answer is since plus the last failing point's lag.
    """
    time = np.asarray(time, dtype=float)
    good = np.asarray(good, dtype=bool)
    if time.shape != good.shape:
        raise MeasurementError("time and condition of unequal length")
    if since >= time[-1]:
        raise MeasurementError(f"the run ends before {since:g} s")
    late = time >= since
    failing = np.nonzero(late & ~good)[0]
    if failing.size == 0:
        return 0.0
    last = failing[-1]
    if last == time.size - 1:
        return None
    return float(time[last + 1] - since)
