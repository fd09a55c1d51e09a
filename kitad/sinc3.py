"""sinc3 decimation by 256 in exact integers, word for word as the RTL decimator gives it."""
from pathlib import Path

import numpy as np

from .waveforms import MeasurementError

RATIO = 256
ORDER = 3
FULL_SCALE = RATIO**ORDER
WIDTH = 25

# The reset synchroniser holds the filter for the first two edges after rst_n rises, and the
# combs take the third integrator three input periods late, so word m ends on integrated bit
# 256 m + 252 (bit 256 m + 254 of the stream as applied from the first edge).
SYNC_EDGES = 2
LAG = RATIO - 4


def coefficients(ratio=RATIO, order=ORDER):
    """Impulse response of the sinc filter before decimation, as integers."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(ratio, dtype=np.int64))
    return taps


def read_bits(path, count=None):
    """A bitstream file of one 0 or 1 a line, as an integer array."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no bitstream file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty bitstream")
    bad = [number for number, line in enumerate(lines, 1) if line.strip() not in ("0", "1")]
    if bad:
        raise MeasurementError(f"{path}: line {bad[0]} is not 0 or 1: {lines[bad[0] - 1]!r}")
    bits = np.array([int(line) for line in lines], dtype=np.int64)
    if count is not None and bits.size != count:
        raise MeasurementError(f"{path}: {bits.size} bits, expected {count}")
    return bits


def words(bits):
    """Every output word whose window lies inside the stream, bits counted from the first edge
    after reset is released. Words are offset binary, 0 to 2**24, with 2**23 for a zero mean."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("the stream must be a flat sequence of 0 and 1")
    integrated = bits[SYNC_EDGES:].astype(np.int64)
    if integrated.size <= LAG:
        raise MeasurementError(f"{bits.size} bits give no word, at least {SYNC_EDGES + LAG + 1} are needed")
    filtered = np.convolve(integrated, coefficients())[: integrated.size]
    return filtered[LAG::RATIO]


def signed(values):
    """Words as sums of +-1 inputs, from -2**24 to +2**24."""
    return 2 * np.asarray(values, dtype=np.int64) - FULL_SCALE


def read_words(path):
    """Output words that a testbench wrote in decimal, one a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no word file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.isdigit():
            raise MeasurementError(f"{path}: line {number} is not a word: {line!r}")
        value = int(text)
        if value >= 2**WIDTH:
            raise MeasurementError(f"{path}: line {number} is wider than {WIDTH} bits: {value}")
        values.append(value)
    if not values:
        raise MeasurementError(f"{path}: no words")
    return np.array(values, dtype=np.int64)
