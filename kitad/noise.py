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


def groups(values, patterns, total="inoise_total"):
    """rms of each named group of devices, and of the devices that no group takes, as 'rest'.

    patterns is a list of (name, regular expression); a device goes to the first group that
    matches it. A group that matches nothing fails, and so does a set of device totals whose
    power does not add up to the total, because either means the names have drifted.
    """
    if total not in values:
        raise MeasurementError(f"no {total} in the noise summary")
    power = {name: 0.0 for name, _ in patterns}
    power["rest"] = 0.0
    members = {name: 0 for name in power}
    for device, value in device_totals(values, total).items():
        group = next((name for name, pattern in patterns if re.search(pattern, device)), "rest")
        power[group] += value ** 2
        members[group] += 1
    empty = [name for name, _ in patterns if not members[name]]
    if empty:
        raise MeasurementError(f"no device in group {', '.join(empty)}")
    whole = values[total] ** 2
    if abs(sum(power.values()) - whole) > 0.01 * whole:
        raise MeasurementError(f"device totals give {sum(power.values()) ** 0.5:.4g}, not {values[total]:.4g}")
    return {name: value ** 0.5 for name, value in power.items()}


def _subckt(text, name):
    """Device lines of one subcircuit, lower case."""
    lines, inside = [], False
    for line in text.lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside, ports = True, words[2:]
            continue
        if inside and words[:1] == [".ends"]:
            return ports, lines
        if inside and words and words[0][0] == "x":
            lines.append(words)
    raise MeasurementError(f"no subcircuit {name}")


def extracted_names(netlist, schematic, cell="int1", child="xddcc"):
    """Schematic names for the devices of an extracted, flat cell, found by their terminal nets.

    Extraction numbers the devices (x12), but names each net after the schematic (xddcc_x_top),
    so a MOS is known by its gate, bulk and S/D nets. Returns {} where the cell is still the
    schematic. Resistors are named xr and a number; dummies, whose gate is their bulk, xdummy.
    """
    _, flat = _subckt(netlist, cell)
    if any(words[0] == child for words in flat):
        return {}
    ports, top = _subckt(schematic, cell)
    instance = next((words for words in top if words[0] == child), None)
    if instance is None:
        raise MeasurementError(f"no {child} in the schematic of {cell}")
    child_ports, devices = _subckt(schematic, instance[-1])
    outer = dict(zip(child_ports, instance[1:-1]))
    known = {}
    for words in devices:
        if "sg13_hv" in words[5]:
            drain, gate, source, bulk = (outer.get(net, f"{child}_{net}") for net in words[1:5])
            known[(words[5], gate, bulk, frozenset((drain, source)))] = f"{child}.{words[0]}"
    names = {}
    for words in flat:
        if len(words) > 5 and "sg13_hv" in words[5]:
            drain, gate, source, bulk = words[1:5]
            key = (words[5], gate, bulk, frozenset((drain, source)))
            if gate == bulk:
                names[words[0]] = f"xdummy{words[0][1:]}"
            elif key in known:
                names[words[0]] = known[key]
            else:
                raise MeasurementError(f"extracted {words[0]} ({' '.join(words[1:6])}) matches no schematic device")
        elif len(words) > 4 and words[4] == "rppd":
            names[words[0]] = f"xr{words[0][1:]}"
    return names


def rename(values, prefix, names):
    """values with each device under prefix renamed by names (x12 -> xddcc.xmpox)."""
    pattern = re.compile(re.escape(prefix) + r"(x\w+)\.")
    def swap(match):
        return prefix + names.get(match.group(1), match.group(1)) + "."
    return {pattern.sub(swap, name, count=1): value for name, value in values.items()}
