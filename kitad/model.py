"""Driver of the real-number channel model in Icarus Verilog."""
import argparse
import json
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import noise_sequence
from .waveforms import MeasurementError

SOURCES = Path(__file__).resolve().parent.parent / "model"
FILES = ["setup.sv", "amplifier.sv", "integrator.sv", "comparator.sv", "dac.sv", "channel.sv"]
FIRST_EDGE = 10e-9
SUBSTEPS = 32

# keys of the parameter file and the length of each list
INTEGRATOR = {"cap": None, "loss": None, "low": None, "high": None,
              "current": (2, 4), "edge_rise": (3,), "edge_fall": (3,)}
BLOCKS = {
    "amplifier": {"a0": None, "a1": None, "a2": None, "a3": None},
    "int1": INTEGRATOR,
    "int2": INTEGRATOR,
    "comparator": {"offset": None},
    "dac": {"int1": (2,), "int2": (2,)},
}
# the amplifier's response to the tone: amplitude and frequency of the input, and the cosine and
# sine terms of VA from DC to the 10th harmonic
TONE = {"amplitude": None, "frequency": None, "cosine": (11,), "sine": (11,)}
OPTIONAL = {"noise", "tone"}
TOP = {"corner", "source", "period", "vcm"} | OPTIONAL | set(BLOCKS)


class ModelError(MeasurementError):
    """A parameter file or model run that can't give a bitstream."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _shaped(value, shape, where):
    if shape is None:
        return _number(value, where)
    if not isinstance(value, list) or len(value) != shape[0]:
        raise ModelError(f"{where}: expected a list of {shape[0]}")
    return [_shaped(item, shape[1:] or None, f"{where}[{index}]") for index, item in enumerate(value)]


def check(params):
    """The parameter dictionary with every value checked, or ModelError."""
    if not isinstance(params, dict):
        raise ModelError("parameters must be a JSON object")
    missing = TOP - OPTIONAL - set(params)
    unknown = set(params) - TOP
    if missing or unknown:
        raise ModelError(f"parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
    checked = {"corner": str(params["corner"]), "source": str(params["source"])}
    for key in ("period", "vcm"):
        checked[key] = _number(params[key], key)
    if checked["period"] <= 0:
        raise ModelError(f"period {checked['period']} is not positive")

    for block, keys in BLOCKS.items():
        values = params[block]
        if not isinstance(values, dict) or set(values) != set(keys):
            found = sorted(values) if isinstance(values, dict) else values
            raise ModelError(f"{block}: keys {found}, expected {sorted(keys)}")
        checked[block] = {key: _shaped(values[key], shape, f"{block}.{key}") for key, shape in keys.items()}

    for stage in ("int1", "int2"):
        block = checked[stage]
        if block["cap"] <= 0 or block["low"] >= block["high"]:
            raise ModelError(f"{stage}: cap {block['cap']} or range {block['low']} to {block['high']}")
        # D = 1 must put the higher level on Y2, or the loop is positive feedback
        if not checked["dac"][stage][1] > checked["dac"][stage][0]:
            raise ModelError(f"dac.{stage}: level of D = 1 is not above that of D = 0")

    if "noise" in params:
        noise = params["noise"]
        if not isinstance(noise, dict) or set(noise) != {"frequency", "density"}:
            raise ModelError("noise: expected frequency and density")
        try:
            frequency, density = noise_sequence.check_table(noise["frequency"], noise["density"])
        except MeasurementError as error:
            raise ModelError(f"noise: {error}") from None
        checked["noise"] = {"frequency": frequency.tolist(), "density": density.tolist()}

    if "tone" in params:
        values = params["tone"]
        if not isinstance(values, dict) or set(values) != set(TONE):
            raise ModelError(f"tone: expected {sorted(TONE)}")
        checked["tone"] = {key: _shaped(values[key], shape, f"tone.{key}") for key, shape in TONE.items()}
        if not (checked["tone"]["amplitude"] > 0 and checked["tone"]["frequency"] > 0):
            raise ModelError("tone: amplitude and frequency must be positive")
    return checked


def load(path):
    """Checked parameters from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    return check(params)


def setup_lines(params, cycles, substeps, dc, amplitude, frequency, noise):
    """Lines of model.txt, in the order that the model reads them.

    A tone run takes the amplifier's tone response, a DC run its DC transfer.
    """
    with_tone = amplitude != 0
    values = [("run.cycles", cycles), ("run.substeps", substeps), ("run.period", params["period"]),
              ("run.first_edge", FIRST_EDGE), ("run.dc", dc), ("run.amplitude", amplitude),
              ("run.frequency", frequency), ("run.noise", int(noise)), ("run.tone_response", int(with_tone))]
    values += [(f"amplifier.{key}", params["amplifier"][key]) for key in ("a0", "a1", "a2", "a3")]
    if with_tone:
        tone = params["tone"]
        values += [("amplifier.tone.amplitude", tone["amplitude"]), ("amplifier.tone.frequency", tone["frequency"])]
        values += [(f"amplifier.tone.{key}.{k}", tone[key][k]) for key in ("cosine", "sine") for k in range(11)]
    for stage in ("int1", "int2"):
        block = params[stage]
        values += [(f"{stage}.{key}", block[key]) for key in ("cap", "loss", "low", "high")]
        values += [(f"{stage}.current.{d}.{k}", block["current"][d][k]) for d in range(2) for k in range(4)]
        for key in ("edge_rise", "edge_fall"):
            values += [(f"{stage}.{key}.{k}", block[key][k]) for k in range(3)]
    values.append(("comparator.offset", params["comparator"]["offset"]))
    values += [(f"dac.{stage}.{d}", params["dac"][stage][d]) for stage in ("int1", "int2") for d in range(2)]
    return [f"{name} {float(value):.17g}" for name, value in values]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def compile_model(folder):
    """Compile the model into folder/channel.vvp."""
    output = Path(folder) / "channel.vvp"
    sources = [str(SOURCES / name) for name in FILES]
    result = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(output), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed:\n{result.stderr.strip()}")
    return output


def read_bits(path, cycles):
    """The model's bits as an array of 0 and 1, exactly cycles of them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no bits")
    lines = path.read_text().split()
    if len(lines) != cycles:
        raise ModelError(f"{path}: {len(lines)} bits for {cycles} cycles")
    wrong = next((line for line in lines if line not in ("0", "1")), None)
    if wrong is not None:
        raise ModelError(f"{path}: bit {wrong!r}")
    return np.array([int(line) for line in lines], dtype=np.int8)


def run(params, cycles, vin=None, tone=None, noise_seed=None, folder=None, substeps=SUBSTEPS, summary=None):
    """Bitstream of the model as an array of 0 and 1, one decision per cycle.

    params is a checked dictionary or a path to a parameter file. The input is either vin, a DC
    level in volts at the bridge, or tone, (amplitude, frequency), which must be the tone of the
    amplifier's tone response in the parameters. Noise is added only when
    noise_seed is given, from the file's spectrum. If summary is a dictionary, it receives the
    integrators' extremes that the model prints.
    """
    params = load(params) if isinstance(params, (str, Path)) else check(params)
    if (vin is None) == (tone is None):
        raise ModelError("give exactly one of vin and tone")
    if int(cycles) != cycles or cycles < 1 or int(substeps) != substeps or substeps < 1:
        raise ModelError(f"{cycles} cycles in {substeps} sub-steps")
    dc, (amplitude, frequency) = (0.0, tone) if vin is None else (vin, (0.0, 0.0))
    for value in (dc, amplitude, frequency):
        _number(value, "input")
    if noise_seed is not None and "noise" not in params:
        raise ModelError("a noise seed was given but the parameters hold no noise spectrum")
    if tone is not None:
        if "tone" not in params:
            raise ModelError("a tone run needs the amplifier's tone response in the parameters")
        held = (params["tone"]["amplitude"], params["tone"]["frequency"])
        if amplitude != held[0] or frequency != held[1]:
            raise ModelError(f"the amplifier's tone response is for {held[0]} V at {held[1]} Hz, "
                             f"not {amplitude} V at {frequency} Hz")

    with tempfile.TemporaryDirectory(prefix="kitad_model_") as scratch:
        folder = Path(folder).resolve() if folder is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("bits.txt", "noise.txt"):
            (folder / stale).unlink(missing_ok=True)
        lines = setup_lines(params, int(cycles), int(substeps), dc, amplitude, frequency, noise_seed is not None)
        (folder / "model.txt").write_text("\n".join(lines) + "\n")
        if noise_seed is not None:
            samples = noise_sequence.sequence(params["noise"]["frequency"], params["noise"]["density"],
                                              int(cycles), noise_seed, 1 / params["period"])
            np.savetxt(folder / "noise.txt", samples, fmt="%.17g")

        program = compile_model(folder)
        result = subprocess.run([_tool("vvp"), "-n", str(program)], cwd=folder, capture_output=True, text=True)
        (folder / "vvp.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"vvp failed ({result.returncode}):\n{(result.stdout + result.stderr).strip()[-2000:]}")
        if summary is not None:
            for line in result.stdout.splitlines():
                name, equals, value = line.partition(" = ")
                if equals:
                    summary[name.strip()] = float(value)
        return read_bits(folder / "bits.txt", int(cycles))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitad.model", description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--out", help="run folder, kept (a temporary one if not given)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--dc", type=float, metavar="VOLTS", help="DC input at the bridge")
    source.add_argument("--tone", type=float, nargs=2, metavar=("AMPLITUDE", "FREQUENCY"))
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--noise-seed", type=int)
    parser.add_argument("--substeps", type=int, default=SUBSTEPS)
    parser.add_argument("--bits", help="bitstream file, one 0 or 1 a line (default OUT/bits.txt)")
    args = parser.parse_args(argv)
    if args.out is None and args.bits is None:
        parser.error("give --out, --bits or both")

    try:
        summary = {}
        bits = run(args.params, args.cycles, vin=args.dc, tone=args.tone, noise_seed=args.noise_seed,
                   folder=args.out, substeps=args.substeps, summary=summary)
        if args.bits is not None:
            Path(args.bits).write_text("".join(f"{bit}\n" for bit in bits))
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"cycles = {bits.size}")
    print(f"mean = {np.mean(2.0 * bits - 1):.6f}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
