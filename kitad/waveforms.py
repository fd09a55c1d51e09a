"""Reading ngspice wrdata tables."""
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench output that can't give a figure."""


def read_table(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    Names are compared in lower case, as ngspice writes them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such simulator output")
    # comment lines are allowed so that hand-written tables can say where they come from
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable data row ({error})") from None
    widths = {len(row) for row in rows}
    if widths != {len(header)}:
        raise MeasurementError(f"{path}: rows of {sorted(widths)} values under {len(header)} names")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if "time" in table and np.any(np.diff(table["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    for name in names or ():
        if name.lower() not in table:
            raise MeasurementError(f"{path}: no vector {name}")
    return table
