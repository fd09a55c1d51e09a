"""SNDR of a modulator bitstream for a coherent tone."""
import argparse
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

from .waveforms import MeasurementError

RATE = 1.024e6
BAND = 2e3
RECORD = 204800
# 40 periods of 200 Hz in the record
TONE_BIN = 40
# A coherent tone under the periodic 4-term Blackman-Harris window lands in exactly 7 bins.
HALF_WIDTH = 3

Result = namedtuple("Result", "sndr_db amplitude signal noise")


def read_bits(path):
    """Bits of a file with one 0 or 1 a line, as an int8 array."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such bitstream")
    words = path.read_text().split()
    if not words:
        raise MeasurementError(f"{path}: empty bitstream")
    wrong = next((word for word in words if word not in ("0", "1")), None)
    if wrong is not None:
        raise MeasurementError(f"{path}: {wrong!r} is not a bit")
    return np.array([word == "1" for word in words], dtype=np.int8)


def sndr(bits, tone_bin=TONE_BIN, record=RECORD, rate=RATE, band=BAND):
    """SNDR in dB of the last record bits for the tone at tone_bin.

    The bits are taken as +1 and -1. Signal is the tone's 7 bins, and noise and distortion are
    every other bin from the first one past DC to the band edge. Noise under the tone's and DC's
    bins is not counted, which reads about 0.1 dB high for white noise. amplitude is the tone's
    in-phase amplitude as a fraction of full scale, signed against sin(2 pi f t) from the first
    bit of the input.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < record:
        raise MeasurementError(f"{bits.size} bits, fewer than the record of {record}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bitstream holds a value other than 0 and 1")
    edge = int(band * record / rate)
    if not (HALF_WIDTH < tone_bin - HALF_WIDTH and tone_bin + HALF_WIDTH <= edge):
        raise MeasurementError(f"tone bin {tone_bin} is not clear of DC inside the band of {edge} bins")

    start = bits.size - record
    signal = 2.0 * bits[start:] - 1.0
    window = blackmanharris(record, sym=False)
    spectrum = np.fft.rfft(signal * window)
    power = np.abs(spectrum[:edge + 1]) ** 2

    tone = np.arange(tone_bin - HALF_WIDTH, tone_bin + HALF_WIDTH + 1)
    counted = np.ones(edge + 1, dtype=bool)
    counted[:HALF_WIDTH + 1] = False
    counted[tone] = False
    signal_power = float(np.sum(power[tone]))
    noise_power = float(np.sum(power[counted]))
    if noise_power <= 0 or signal_power <= 0:
        raise MeasurementError("no tone or no noise in the band")

    # rotate the tone's bin back to the first bit of the input
    phase = np.exp(-2j * np.pi * tone_bin * start / record)
    amplitude = float(np.real(2j * spectrum[tone_bin] * phase) / np.sum(window))
    return Result(10 * np.log10(signal_power / noise_power), amplitude, signal_power, noise_power)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kitad.sndr", description=__doc__)
    parser.add_argument("bits", help="bitstream file, one 0 or 1 a line")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN)
    args = parser.parse_args(argv)
    try:
        result = sndr(read_bits(args.bits), args.tone_bin)
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"amplitude = {result.amplitude:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
