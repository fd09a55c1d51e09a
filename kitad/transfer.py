"""Transfer of the bitstream mean against the bridge input."""
from .waveforms import MeasurementError

FULL_SCALE_MV = 35.0


def _checked(means):
    if len(means) < 2:
        raise MeasurementError("the transfer needs means at two inputs or more")
    return sorted((float(volts), float(mean)) for volts, mean in means.items())


def transfer_err(means, full_scale_mv=FULL_SCALE_MV):
    """Largest abs(mean - v / full scale), means keyed by input in mV."""
    return max(abs(mean - volts / full_scale_mv) for volts, mean in _checked(means))


def rise_min(means):
    """Smallest rise of the mean between neighbouring inputs, taken in rising order of input."""
    points = _checked(means)
    return min(upper[1] - lower[1] for lower, upper in zip(points, points[1:]))
