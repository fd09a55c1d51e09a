"""Model parameters of one corner from the block benches, run through the sign-off netlist."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import edge, tone
from .bitstream import FIRST_EDGE, PERIOD, decisions
from .waveforms import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
VCM = 1.1

# amplifier fit over the bridge range and a little beyond
BRIDGE_RANGE = 0.030
# integrator fits over the signal range, VA within VCM +- 0.25 V for the bridge's +-25 mV
# (x1 stays within +- 0.1 V, so int2 gets the same span); the pair bends hard beyond it, which a
# cubic fitted to the whole sweep would spread over the signal range
INPUT_RANGE = 0.25
# dac_edge runs: four settling and eight measured periods at each input
EDGE_CYCLES = 12
EDGE_SETTLING = 4


def deck_text(bench, header, netlist, replace=()):
    """A bench deck of benches/ with the sign-off header and cells in place of its own includes.

    replace holds (old, new) pairs of lines, each of which must be found exactly once.
    """
    text = (ROOT / "benches" / bench).read_text()
    for old, new in replace:
        if text.count(old) != 1:
            raise MeasurementError(f"{bench}: expected one line '{old}'")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(folder, name, text):
    """Runs one deck in folder with ngspice and fails on any simulator error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", output, re.I | re.M) \
            or "simulation(s) aborted" in output or "timestep too small" in output:
        raise MeasurementError(f"{name}: ngspice failed, see {log}")
    return output


def operating_point(path, names):
    """The single row that wrdata writes after an op, by vector name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] \
        if Path(path).is_file() else []
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path}: not one named row of an operating point")
    try:
        row = {name.lower(): float(value) for name, value in zip(lines[0], lines[1])}
    except ValueError:
        raise MeasurementError(f"{path}: unreadable operating point") from None
    missing = [name for name in names if name not in row]
    if missing or not all(np.isfinite(list(row.values()))):
        raise MeasurementError(f"{path}: missing or non-finite {missing}")
    return row


def polynomial(x, y, degree):
    """Least-squares coefficients from the constant term up."""
    if len(x) <= degree:
        raise MeasurementError(f"{len(x)} points for a fit of degree {degree}")
    return [float(c) for c in np.polynomial.polynomial.polyfit(x, y, degree)]


def slope(x, y):
    return polynomial(x, y, 1)[1]


def blocks(folder):
    """Amplifier, integrator and DAC parameters from the DC and AC block bench."""
    amplifier = read_table(folder / "amplifier_dc.txt", ["v-sweep", "out"])
    inside = np.abs(amplifier["v-sweep"]) <= BRIDGE_RANGE * (1 + 1e-9)
    coefficients = polynomial(amplifier["v-sweep"][inside], amplifier["out"][inside], 3)
    result = {"amplifier": dict(zip(("a0", "a1", "a2", "a3"), coefficients))}

    levels = [operating_point(folder / f"dac_{state}.txt", ["int1_level", "int2_level"]) for state in (0, 1)]
    result["dac"] = {name: [level[f"{name}_level"] for level in levels]
                     for name in ("int1", "int2")}

    admittance = read_table(folder / "z_admittance.txt")
    frequency = admittance["frequency"]
    at = int(np.argmin(np.abs(frequency - 1e4)))
    for index, name in enumerate(("int1", "int2")):
        current = []
        for state in (0, 1):
            table = read_table(folder / f"{name}_current_{state}.txt", ["v-sweep", "w", "current"])
            inside = np.abs(table["v-sweep"] - VCM) <= INPUT_RANGE + 1e-9
            current.append(polynomial(table["w"][inside], table["current"][inside], 3))
        losses = []
        for state in (0, 1):
            table = read_table(folder / f"{name}_loss_{state}.txt", ["level", "current"])
            losses.append(slope(table["level"], table["current"]))
        columns = list(admittance)[1:]
        susceptance = admittance[columns[2 * index + 1]][at]
        capacitance = float(susceptance / (2 * np.pi * frequency[at]))
        if not capacitance > 0:
            raise MeasurementError(f"{name}: Z capacitance {capacitance} F is not positive")
        result[name] = {"cap": capacitance, "loss": float(np.mean(losses)), "current": current}
    return result


def edges(folder, tables):
    """Equivalent delay polynomials of int1's and int2's DAC edges against their input level."""
    levels, rising1, falling1, rising2, falling2 = [], [], [], [], []
    for path in tables:
        table = read_table(path, ["time", "iz", "y2", "iz2", "y2b", "amp"])
        time = table["time"]
        stop = FIRST_EDGE + EDGE_CYCLES * PERIOD
        window = (time >= FIRST_EDGE + EDGE_SETTLING * PERIOD) & (time <= stop)
        levels.append(float(np.mean(table["amp"][window])) - VCM)
        up, down = edge.equivalent_delays(time, table["iz"], table["y2"], EDGE_CYCLES, EDGE_SETTLING)
        rising1.append(np.mean(up))
        falling1.append(np.mean(down))
        up, down = edge.equivalent_delays(time, table["iz2"], table["y2b"], EDGE_CYCLES, EDGE_SETTLING)
        rising2.append(np.mean(up))
        falling2.append(np.mean(down))
    # int2's input stays at VCM in this bench, so its delays are taken as constants
    return ({"edge_rise": polynomial(levels, rising1, 2), "edge_fall": polynomial(levels, falling1, 2)},
            {"edge_rise": [float(np.mean(rising2)), 0.0, 0.0],
             "edge_fall": [float(np.mean(falling2)), 0.0, 0.0]})


def comparator_offset(folder):
    """Input at which the decisions of a slow ramp turn from 0 to 1."""
    table = read_table(folder / "comparator.txt", ["time", "dout", "dvdd", "input"])
    cycles = int(round((table["time"][-1] - FIRST_EDGE) / PERIOD)) - 1
    bits = decisions(table["time"], table["dout"], float(np.mean(table["dvdd"])), cycles)
    ones = np.flatnonzero(bits > 0)
    if ones.size == 0 or bits[-1] < 0 or ones[0] == 0:
        raise MeasurementError("the comparator ramp does not cross its decision level")
    first = ones[0]
    if np.any(bits[first:] < 0):
        raise MeasurementError("the comparator decisions turn more than once on a monotonic ramp")
    instants = FIRST_EDGE + np.array([first - 1, first]) * PERIOD
    return float(np.mean(np.interp(instants, table["time"], table["input"])))


def tone_response(folder):
    """The amplifier's VA against VCM's source for the specification's tone, as Fourier terms."""
    table = read_table(folder / "amp_tone.txt", ["time", "out", "input"])
    tone.check_applied(table["time"], table["input"])
    output = tone.response(table["time"], table["out"])
    return {"amplitude": tone.AMPLITUDE, "frequency": tone.FREQUENCY,
            "cosine": [float(c) for c in output.cosine], "sine": [float(s) for s in output.sine]}


def noise(folder):
    """Input-referred density at the bridge from the noise bench's spectrum."""
    table = read_table(folder / "noise_spectrum.txt", ["frequency", "density"])
    return {"frequency": [float(f) for f in table["frequency"]],
            "density": [float(d) for d in table["density"]]}


def characterise(folder, header, netlist, extracted, with_noise=True, with_tone=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, "model_blocks", deck_text("model_blocks.sp", header, netlist))
    parameters = blocks(folder)

    if with_tone:
        simulate(folder, "amp_tone", deck_text("amp_tone.sp", header, netlist))
        parameters["tone"] = tone_response(folder)

    if with_noise:
        simulate(folder, "model_noise", deck_text("noise.sp", header, netlist, [
            ("noise v(z1, vcm) vsig dec 20 1 2k 1",
             "noise v(z1, vcm) vsig dec 20 1 1meg\n"
             "setplot noise1\nlet density = inoise_spectrum / 2\n"
             "set wr_singlescale\nset wr_vecnames\nwrdata noise_spectrum.txt density")]))
        parameters["noise"] = noise(folder)

    simulate(folder, "model_edges", deck_text("dac_edge.sp", header, netlist, [
        ("rhold2 z2 vcm 1", "vzsense2 z2 vcm 0"),
        ("save vzsense#branch y2a d va", "save vzsense#branch vzsense2#branch y2a y2b d va"),
        ("let iz = i(vzsense)", "let iz = i(vzsense)\n  let iz2 = i(vzsense2)\n  let y2b = v(y2b)"),
        ("wrdata $table iz y2 dac amp", "wrdata $table iz y2 dac amp iz2 y2b")]))
    int1_edges, int2_edges = edges(folder, [folder / f"dac_edge_{mv}.txt" for mv in (-20, 0, 20)])
    parameters["int1"].update(int1_edges)
    parameters["int2"].update(int2_edges)

    simulate(folder, "model_comparator", deck_text("model_comparator.sp", header, netlist))
    parameters["comparator"] = {"offset": comparator_offset(folder)}

    # swing limits of each Z, well inside the rails, for overload only
    parameters["int1"].update(low=-0.9, high=1.9)
    parameters["int2"].update(low=-0.9, high=1.9)
    parameters.update(corner=os.environ.get("SIGNOFF_CORNER", "unknown"), period=PERIOD, vcm=VCM,
                      source=f"int1 {'extracted' if extracted else 'schematic'}, other blocks schematic, "
                             f"block benches in {folder}")
    return parameters
