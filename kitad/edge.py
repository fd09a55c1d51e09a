"""Equivalent delay of each DAC edge from int1's Z current, and the edge error it gives."""
from pathlib import Path

import numpy as np

from .bitstream import FIRST_EDGE, PERIOD
from .waveforms import MeasurementError, read_table

# Z current taken as settled over the last 2 % of a period
END_WINDOW = 0.02
# int1's DAC step at the bridge, the 35 mV full scale
FULL_SCALE = 0.035


def _window(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def settled(time, values, end, period=PERIOD):
    """Mean of values over the last END_WINDOW of the period that ends at end."""
    width = END_WINDOW * period
    return _window(time, values, end - width, end) / width


def equivalent_delays(time, current, level, cycles, settling, period=PERIOD, first_edge=FIRST_EDGE):
    """Equivalent delay of each measured edge, split by the direction of level (Y2).

    Period k runs from the rising clock edge t_k to t_k + period. With Q its charge and
    I_before, I_after the settled currents at the end of the previous period and of this one,
    the edge acts as an ideal step at t_k + (I_after period - Q) / (I_after - I_before).
    Returns two arrays of delays in seconds: rising edges of level, then falling ones.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    if not time.shape == current.shape == level.shape or time.size < 2:
        raise MeasurementError("time, current and level must be equal arrays of two or more points")
    if settling < 1 or cycles <= settling:
        raise MeasurementError(f"{cycles} cycles leave nothing after {settling} of settling")
    if first_edge + cycles * period > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"run ends at {time[-1] * 1e6:.3f} us, before cycle {cycles}")

    swing = np.ptp(level)
    rising, falling = [], []
    for k in range(settling, cycles):
        start = first_edge + k * period
        stop = start + period
        before = settled(time, current, start, period)
        after = settled(time, current, stop, period)
        step = after - before
        moved = settled(time, level, stop, period) - settled(time, level, start, period)
        if swing == 0 or abs(moved) < 0.5 * swing:
            raise MeasurementError(f"no DAC edge in period {k}")
        if abs(step) < 1e-3 * np.max(np.abs(current)):
            raise MeasurementError(f"no step of the Z current in period {k}")
        charge = _window(time, current, start, stop)
        delay = (after * period - charge) / step
        (rising if moved > 0 else falling).append(delay)
    if not rising or not falling:
        raise MeasurementError("the measured periods hold edges of one direction only")
    return np.array(rising), np.array(falling)


def residue(time, current, level, cycles, settling, period=PERIOD, first_edge=FIRST_EDGE):
    """Mean equivalent delay of rising level edges minus that of falling ones, in seconds."""
    rising, falling = equivalent_delays(time, current, level, cycles, settling, period, first_edge)
    return float(np.mean(rising) - np.mean(falling))


def edge_error(residue_s, density, period=PERIOD, full_scale=FULL_SCALE):
    """Input-referred edge error in volts: full scale times residue times transition density per period."""
    if not 0 < density <= 1:
        raise MeasurementError(f"transition density {density} outside (0, 1]")
    return full_scale * residue_s * density / period


def curvature(errors):
    """Second difference e(+v) + e(-v) - 2 e(0) of the errors at -v, 0 and +v."""
    levels = sorted(errors)
    if len(levels) != 3 or levels[1] != 0 or levels[0] != -levels[2]:
        raise MeasurementError(f"inputs {levels} are not -v, 0 and +v")
    return errors[levels[0]] + errors[levels[2]] - 2 * errors[0]


# bench inputs in mV, tags of their figures and the ideal loop's transition densities
INPUTS_MV = {-20: "m20", 0: "0", 20: "p20"}
DENSITY = {-20: 0.43, 0: 0.735, 20: 0.43}
CYCLES = 12
SETTLING = 4


def dac_edge(folder):
    """Figures of the dac_edge bench from its tables dac_edge_MV.txt."""
    lines, errors = [], {}
    for millivolts, tag in INPUTS_MV.items():
        table = read_table(Path(folder) / f"dac_edge_{millivolts}.txt", ["time", "iz", "y2"])
        shift = residue(table["time"], table["iz"], table["y2"], CYCLES, SETTLING)
        errors[millivolts] = edge_error(shift, DENSITY[millivolts])
        lines.append(f"r_{tag}_ns = {shift * 1e9:.4f}")
    for millivolts, tag in INPUTS_MV.items():
        lines.append(f"e_{tag}_uv = {errors[millivolts] * 1e6:.3f}")
    lines.append(f"curvature_uv = {curvature(errors) * 1e6:.3f}")
    return lines
