"""Recovery of the channel from an integrator at a rail."""
from pathlib import Path

import numpy as np

from . import tracking
from .waveforms import MeasurementError, read_table

CASES = ("int1_high", "int1_low", "int2_high", "int2_low")
STAGES = ("amp", "int1", "int2")
TERMINALS = ("x", "y1", "y2", "y3")
TRACK_LIMIT = 0.05

# Normal swing of each Z about VCM at 0 mV is 0.1 V for x1 and 0.3 V for x2. The windows add
# 50 mV and 0.1 V of margin, so a healthy channel never reads as outside.
SWING = {"int1": 0.15, "int2": 0.4}


def recovered(table):
    """True where the hold is released, every DDCC tracks its X and both Z lie within their windows.

    A held channel tracks and sits at VCM but does not convert, so the hold counts against it.
    """
    time = table["time"]
    outside = ~tracking.settled_part(time)
    good = table["hold"] < table["avdd"] / 2
    for stage in STAGES:
        error = tracking.tracking_error(*[table[f"{stage}_{terminal}"] for terminal in TERMINALS])
        good &= (np.abs(error) < TRACK_LIMIT) | outside
    for stage, swing in SWING.items():
        good &= np.abs(table[f"{stage}_y1"] - table["vcm"]) < swing
    return good


def recovery_time(table):
    """Time from the start until the channel is recovered for good, or the run length."""
    time = table["time"]
    settled = tracking.settle_time(time, recovered(table), time[0])
    return time[-1] - time[0] if settled is None else settled


def bench(folder):
    """Figures of the recovery bench from its tables recovery_CASE.txt."""
    names = ["time", "avdd", "vcm", "hold"] + [f"{stage}_{terminal}" for stage in STAGES for terminal in TERMINALS]
    lines, worst = [], None
    for case in CASES:
        table = read_table(Path(folder) / f"recovery_{case}.txt", names)
        lasted = recovery_time(table)
        lines.append(f"recovery_{case}_us = {lasted * 1e6:.3f}")
        released = tracking.settle_time(table["time"], table["hold"] < table["avdd"] / 2, table["time"][0])
        released = table["time"][-1] - table["time"][0] if released is None else released
        lines.append(f"hold_end_{case}_us = {released * 1e6:.3f}")
        for stage in SWING:
            lines.append(f"{stage}_z_start_{case}_v = {table[f'{stage}_y1'][0]:.4f}")
        if worst is None or lasted > worst[1]:
            worst = (case, lasted)
    if worst is None:
        raise MeasurementError("no recovery case")
    lines.append(f"recovery_us = {worst[1] * 1e6:.3f}")
    return lines
