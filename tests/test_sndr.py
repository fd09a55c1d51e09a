import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kitad import sndr
from kitad.waveforms import MeasurementError

RECORD = sndr.RECORD
TONE = sndr.TONE_BIN
CASES = Path(__file__).parent / "cases" / "bits"
# bins 4 to 400 less the tone's 7
COUNTED = 400 - 3 - 7


def modulator(u):
    """Ideal second-order modulator with NTF (1 - 1/z)^2 and full scale +-1, as 0 and 1."""
    x1 = x2 = 0.0
    bits = np.empty(len(u), dtype=np.int8)
    for n, value in enumerate(np.asarray(u, dtype=float).tolist()):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n] = v > 0
        x1 += 0.5 * (value - v)
        x2 += 0.5 * (x1 - v)
    return bits


def tone(amplitude, harmonic=0.0, dc=0.0, lead=0, sigma=0.0, seed=0):
    n = np.arange(RECORD + lead)
    u = amplitude * np.sin(2 * np.pi * TONE * n / RECORD) + harmonic * np.sin(2 * np.pi * 3 * TONE * n / RECORD) + dc
    if sigma:
        u = u + sigma * np.random.default_rng(seed).standard_normal(n.size)
    return u


def expected_with_noise(amplitude, sigma):
    """Tone power over white noise in the counted bins."""
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * COUNTED / RECORD))


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 0.01), (0.5, 0.02), (0.25, 0.01)])
def test_white_noise_known_answer(amplitude, sigma):
    # the estimate spreads by 0.3 dB from seed to seed, so four seeds are averaged
    values = [sndr.sndr(modulator(tone(amplitude, sigma=sigma, seed=seed))).sndr_db for seed in range(4)]
    assert np.mean(values) == pytest.approx(expected_with_noise(amplitude, sigma), abs=0.5)


@pytest.mark.parametrize("harmonic, expected", [(0.005, 40.0), (0.01, 33.98)])
def test_harmonic_counts_as_distortion(harmonic, expected):
    assert sndr.sndr(modulator(tone(0.5, harmonic))).sndr_db == pytest.approx(expected, abs=0.1)


def test_dc_is_excluded():
    plain = sndr.sndr(modulator(tone(0.5, 0.005))).sndr_db
    shifted = sndr.sndr(modulator(tone(0.5, 0.005, dc=0.2))).sndr_db
    assert shifted == pytest.approx(plain, abs=0.05)


@pytest.mark.parametrize("amplitude", [0.5, -0.5, 0.25, -0.125])
def test_signed_amplitude(amplitude):
    assert sndr.sndr(modulator(tone(amplitude))).amplitude == pytest.approx(amplitude, abs=0.002)


@pytest.mark.parametrize("lead", [1000, 5120])
def test_longer_input_uses_its_last_record(lead):
    bits = modulator(tone(-0.5, 0.005, lead=lead))
    result = sndr.sndr(bits)
    assert result.amplitude == pytest.approx(-0.5, abs=0.002)
    assert result.sndr_db == pytest.approx(40.0, abs=0.1)


def test_quantisation_alone_is_far_below():
    assert sndr.sndr(modulator(tone(0.5))).sndr_db > 90


def test_short_record_raises():
    with pytest.raises(MeasurementError):
        sndr.sndr(modulator(tone(0.5))[:-1])


@pytest.mark.parametrize("bin_", [2, 3, 6, 398, 500])
def test_tone_outside_the_band_raises(bin_):
    with pytest.raises(MeasurementError):
        sndr.sndr(np.zeros(RECORD, dtype=np.int8), bin_)


def test_values_other_than_bits_raise():
    bits = modulator(tone(0.5)).astype(int)
    bits[100] = 2
    with pytest.raises(MeasurementError):
        sndr.sndr(bits)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "letter.txt"])
def test_bad_files_raise(name):
    with pytest.raises(MeasurementError):
        sndr.read_bits(CASES / name)


def test_command_line(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in modulator(tone(0.5, 0.005))))
    result = subprocess.run([sys.executable, "-m", "kitad.sndr", str(path)], capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].startswith("sndr_db = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(40.0, abs=0.1)

    short = tmp_path / "short.txt"
    short.write_text("0\n1\n" * 1000)
    for bad in (short, CASES / "garbled.txt", tmp_path / "missing.txt"):
        result = subprocess.run([sys.executable, "-m", "kitad.sndr", str(bad)], capture_output=True, text=True)
        assert result.returncode != 0
        assert "sndr_db" not in result.stdout
