import numpy as np
import pytest

from kitad import bitstream, characterise, model_benches
from kitad.waveforms import MeasurementError

PERIOD = bitstream.PERIOD
EDGE = bitstream.FIRST_EDGE


def test_largest_difference_either_order():
    assert model_benches.largest_difference({-20: -0.58, 20: 0.58}, {-20: -0.57, 20: 0.55}) == pytest.approx(0.03)
    assert model_benches.largest_difference({-20: -0.58, 20: 0.58}, {-20: -0.55, 20: 0.57}) == pytest.approx(0.03)


def test_largest_difference_is_signless():
    assert model_benches.largest_difference({20: 0.50}, {20: 0.56}) == pytest.approx(0.06)


def test_largest_difference_needs_pairs():
    with pytest.raises(MeasurementError):
        model_benches.largest_difference({-20: -0.58, 20: 0.58}, {20: 0.57})
    with pytest.raises(MeasurementError):
        model_benches.largest_difference({}, {})


def test_operating_point_row(tmp_path):
    path = tmp_path / "dac_0.txt"
    path.write_text(" avdd_src int1_level int2_level\n 3.3 -0.35 -0.0875\n")
    row = characterise.operating_point(path, ["int1_level", "int2_level"])
    assert row["int1_level"] == -0.35 and row["int2_level"] == -0.0875


@pytest.mark.parametrize("text", ["", " a b\n 1 x\n", " a b\n 1 2\n 3 4\n", " a\n 1\n"])
def test_operating_point_garbled(tmp_path, text):
    path = tmp_path / "dac_0.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        characterise.operating_point(path, ["a", "b"])


def test_polynomial_known_and_short():
    x = np.linspace(-0.25, 0.25, 11)
    coefficients = characterise.polynomial(x, 1e-8 + 4e-5 * x - 2e-7 * x ** 3, 3)
    assert coefficients == pytest.approx([1e-8, 4e-5, 0, -2e-7], abs=1e-15)
    with pytest.raises(MeasurementError):
        characterise.polynomial(x[:3], x[:3], 3)


def comparator_table(folder, threshold, cycles=40, span=2e-3):
    """DOUT of an ideal comparator on a ramp, taking each decision 5 ns after its edge."""
    time = np.linspace(0, EDGE + cycles * PERIOD, cycles * 50 + 1)
    ramp = -span + 2 * span * time / time[-1]
    decided = np.interp(EDGE + np.arange(cycles) * PERIOD, time, ramp) > threshold
    level = np.zeros_like(time)
    for cycle, value in enumerate(decided):
        level[time >= EDGE + cycle * PERIOD + 5e-9] = 1.2 if value else 0.0
    rows = np.column_stack([time, level, np.full_like(time, 1.2), ramp])
    np.savetxt(folder / "comparator.txt", rows, header="time dout dvdd input", comments="")
    return 2 * span / time[-1] * PERIOD


@pytest.mark.parametrize("threshold", [-0.3e-3, 0.5e-3])
def test_comparator_offset_known(tmp_path, threshold):
    step = comparator_table(tmp_path, threshold)
    assert characterise.comparator_offset(tmp_path) == pytest.approx(threshold, abs=step)


def test_comparator_offset_never_crossing(tmp_path):
    comparator_table(tmp_path, 5e-3)
    with pytest.raises(MeasurementError, match="does not cross"):
        characterise.comparator_offset(tmp_path)
