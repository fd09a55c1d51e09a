"""Integrated noise contributions from an ngspice ASCII raw file of the noise2 plot."""
import re
from pathlib import Path

from .waveforms import MeasurementError


def read_integrated(path):
    """Every vector of a one-point real ASCII raw file, by name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such noise summary")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except ValueError:
        raise MeasurementError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) < 2 or not words[0].isdigit():
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", words[1].lower()))
    words = " ".join(lines[end + 1:]).split()
    if len(words) != len(names) + 1 or words[0] != "0":
        raise MeasurementError(f"{path}: {len(words) - 1} values for {len(names)} names in one point")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from None
    return dict(zip(names, values))


def device_totals(values, total="inoise_total"):
    """Each device's own total, by device name.

    ngspice names a device's entry TOTAL_DEVICE and each of its sources TOTAL_DEVICE_SOURCE,
    so an entry that extends another by an underscore is a source and is left out.
    """
    prefix = total + "_"
    devices = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    sources = {name for name in devices if any(name.startswith(other + "_") for other in devices if other != name)}
    return {name: value for name, value in devices.items() if name not in sources}


def share(values, pattern, total="inoise_total"):
    """rms sum of the devices whose names match pattern, and their share of total power."""
    if total not in values:
        raise MeasurementError(f"no {total} in the noise summary")
    chosen = [value for name, value in device_totals(values, total).items() if re.search(pattern, name)]
    if not chosen:
        raise MeasurementError(f"no device matches {pattern}")
    power = sum(value ** 2 for value in chosen)
    return power ** 0.5, power / values[total] ** 2
