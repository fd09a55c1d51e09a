"""Figures of the channel and startup benches from the tables their decks write.

Run from the project root as `python3 -m kitad.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import bitstream, edge, noise, recovery, tone, tracking, transfer
from .waveforms import MeasurementError, read_table

# bridge inputs in mV and the tags of their printed figures
INPUTS_MV = {-20: "m20", 0: "0", 20: "p20"}
CYCLES = 320
AVERAGED = 300
STAGES = ("int1", "int2")
TERMINALS = ("x", "y1", "y2", "y3")
TRACK_LIMIT = 0.05
RAMP_END = 10e-6
STARTUP_TARGET = 0.2


def _terminals(table, stage):
    return [table[f"{stage}_{terminal}"] for terminal in TERMINALS]


def channel(folder):
    names = ["time", "dout", "dvdd", "dclk"] + [f"{stage}_{terminal}" for stage in STAGES for terminal in TERMINALS]
    means, worst, lines = {}, 0.0, []
    setup, hold = np.inf, np.inf
    averaged_from = bitstream.FIRST_EDGE + (CYCLES - AVERAGED) * bitstream.PERIOD
    averaged_to = bitstream.FIRST_EDGE + CYCLES * bitstream.PERIOD
    for millivolts, tag in INPUTS_MV.items():
        table = read_table(Path(folder) / f"channel_{millivolts}.txt", names)
        time = table["time"]
        high = float(np.median(table["dvdd"]))
        decided = bitstream.decisions(time, table["dout"], high, CYCLES)
        means[millivolts] = bitstream.mean_of_last(decided, AVERAGED)
        lines.append(f"mean_{tag} = {means[millivolts]:.6f}")
        margins = bitstream.sampling_margins(time, table["dout"], table["dclk"], high, averaged_from, averaged_to)
        setup, hold = min(setup, margins[0]), min(hold, margins[1])
        for stage in STAGES:
            error = tracking.tracking_error(*_terminals(table, stage))
            worst = max(worst, tracking.worst_tracking(time, error, averaged_from, averaged_to))
            z = table[f"{stage}_y1"]
            lines.append(f"{stage}_z_start_{tag}_v = {z[0]:.4f}")
            lines.append(f"{stage}_z_end_{tag}_v = {z[-1]:.4f}")
    lines.append(f"transfer_err = {transfer.transfer_err(means):.6f}")
    lines.append(f"rise_min = {transfer.rise_min(means):.6f}")
    lines.append(f"x_track_mv = {worst * 1e3:.3f}")
    # DOUT around the decimator's clock, DCLK
    lines.append(f"dout_setup_ns = {setup * 1e9:.2f}")
    lines.append(f"dout_hold_ns = {hold * 1e9:.2f}")
    return lines


def startup(folder):
    stages = ("amp",) + STAGES
    names = ["time", "va", "vcm"] + [f"{stage}_{terminal}" for stage in stages for terminal in TERMINALS]
    table = read_table(Path(folder) / "startup.txt", names)
    time = table["time"]
    outside = ~tracking.settled_part(time)
    good = np.abs(table["va"] - table["vcm"] - STARTUP_TARGET) < TRACK_LIMIT
    lines = []
    for stage in stages:
        error = np.abs(tracking.tracking_error(*_terminals(table, stage)))
        good &= (error < TRACK_LIMIT) | outside
        lines.append(f"{stage}_track_end_mv = {error[-1] * 1e3:.3f}")
    lines.append(f"va_end_v = {table['va'][-1] - table['vcm'][-1]:.4f}")
    settled = tracking.settle_time(time, good, RAMP_END)
    length = time[-1] - RAMP_END
    lines.append(f"settle_us = {(length if settled is None else settled) * 1e6:.3f}")
    return lines


# groups of the noise budget, first match wins; the rest is what no group takes
AMPLIFIER = r"^n\.xamp\."
INT1 = r"^n\.xint1\.xcore\."
NOISE_GROUPS = [
    ("amp_pairs", AMPLIFIER + r"xddcc\.xmp(y1|y2|y3|x)\."),
    ("amp_output", AMPLIFIER + r"xddcc\.xm(po|no)[xz]\."),
    ("amp_r1a_r2a", AMPLIFIER + r"xr[12]_"),
    ("int1_output", INT1 + r"xddcc\.xm(po|no)[xz]\."),
    ("int1_mirror", INT1 + r"xddcc\.xmnl"),
    ("int1_class_ab", INT1 + r"xddcc\.xm(nsf|psf|nbl|nq|pbq|psl)\."),
    ("int1_pairs", INT1 + r"xddcc\.xmp(y1|y2|y3|x)\."),
    ("int1_resistors", INT1 + r"(xddcc\.)?xr"),
]


def noise_summary(folder):
    values = noise.read_integrated(Path(folder) / "noise_summary.raw")
    # an extracted int1 numbers its devices, so they get their schematic names back first
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no cell netlist in the run folder")
    schematic = Path(__file__).resolve().parents[1] / "build" / "int1.spice"
    names = noise.extracted_names(cells.read_text(), schematic.read_text())
    for kind in ("inoise_total_", "onoise_total_"):
        values = noise.rename(values, kind + "n.xint1.xcore.", names)
    # the source sits in one bridge arm, so the bridge difference is half of it
    total = values["inoise_total"] / 2
    lines = []
    for tag, pattern in (("amp", AMPLIFIER), ("int1", INT1)):
        rms, part = noise.share(values, pattern)
        lines.append(f"{tag}_uv = {rms / 2 * 1e6:.4f}")
    for tag, rms in noise.groups(values, NOISE_GROUPS).items():
        lines.append(f"{tag}_uv = {rms / 2 * 1e6:.4f}")
        lines.append(f"{tag}_share_pct = {(rms / 2 / total) ** 2 * 100:.2f}")
    return lines


def amp_tone(folder):
    table = read_table(Path(folder) / "amp_tone.txt", ["time", "out", "input"])
    applied = tone.check_applied(table["time"], table["input"])
    output = tone.response(table["time"], table["out"])
    lines = [f"gain = {tone.magnitudes(output)[1] / applied:.5f}",
             f"harmonics_db = {tone.distortion_db(output):.2f}"]
    for k in range(2, tone.HARMONICS + 1):
        lines.append(f"h{k}_db = {tone.distortion_db(output, k, k):.2f}")
    return lines


BENCHES = {"channel": channel, "amp_tone": amp_tone, "startup": startup, "noise": noise_summary, "dac_edge": edge.dac_edge,
           "recovery": recovery.bench}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m kitad.post {'|'.join(BENCHES)} [FOLDER]")
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: give one or set SIGNOFF_DIR")
    try:
        lines = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        raise SystemExit(f"{arguments[0]}: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
