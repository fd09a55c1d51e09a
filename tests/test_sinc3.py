import numpy as np
import pytest

from kitad import decimator_bench, sinc3
from kitad.waveforms import MeasurementError

FULL = 2**24
SKIP = sinc3.SYNC_EDGES


def stream(body, words=6):
    """Two bits lost to the reset release, then body repeated over a whole number of words."""
    count = sinc3.LAG + 1 + (words - 1) * sinc3.RATIO
    return np.concatenate([[1, 1], np.resize(np.asarray(body), count)])


def test_coefficients():
    taps = sinc3.coefficients()
    assert taps.size == 766
    assert taps.sum() == FULL
    assert list(taps[:3]) == [1, 3, 6]
    assert taps[255] == 32896
    assert taps[382] == taps[383] == 49152
    assert np.array_equal(taps, taps[::-1])


def test_constant_inputs():
    ones = sinc3.words(stream([1]))
    zeros = sinc3.words(stream([0]))
    assert ones.size == zeros.size == 6
    assert list(ones[3:]) == [FULL] * 3
    assert list(zeros) == [0] * 6


def test_first_words_fill_the_filter():
    # words 0 to 2 see part of the window, as the RTL's registers start from zero
    ones = sinc3.words(stream([1]))
    taps = sinc3.coefficients()
    assert ones[0] == taps[: sinc3.LAG + 1].sum()
    assert ones[1] == taps[: sinc3.LAG + 1 + 256].sum()
    assert ones[0] < ones[1] < ones[2] < FULL


def test_alternating_is_mid_scale():
    words = sinc3.words(stream([0, 1]))
    assert list(words[3:]) == [FULL // 2] * 3
    assert list(sinc3.signed(words[3:])) == [0] * 3


def test_impulse_gives_one_phase_of_the_coefficients():
    # h[k] = C(k+2, 2) - 3 C(k-254, 2) + 3 C(k-510, 2) at k = 5, 261 and 517
    bits = stream([0])
    bits[SKIP + sinc3.LAG - 5] = 1
    words = sinc3.words(bits)
    assert list(words) == [21, 34390, 31125, 0, 0, 0]
    assert words.sum() == 256**2


def test_reset_release_bits_are_not_integrated():
    bits = stream([0])
    bits[:SKIP] = 1
    assert not sinc3.words(bits).any()


def test_signed_coding():
    assert list(sinc3.signed([0, FULL // 2, FULL])) == [-FULL, 0, FULL]


def test_direct_sum_on_random_bits():
    bits = np.random.default_rng(5).integers(0, 2, 2000)
    taps = sinc3.coefficients()
    integrated = bits[SKIP:]
    words = sinc3.words(bits)
    for m, word in enumerate(words):
        end = sinc3.LAG + m * sinc3.RATIO
        window = integrated[max(0, end - taps.size + 1): end + 1][::-1]
        assert word == int(np.dot(window, taps[: window.size]))


def test_too_short_for_a_word():
    with pytest.raises(MeasurementError):
        sinc3.words(np.zeros(SKIP + sinc3.LAG, dtype=int))


def test_not_bits():
    with pytest.raises(MeasurementError):
        sinc3.words(np.full(1000, 2))


def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n1\n0\n")
    assert list(sinc3.read_bits(path, 4)) == [0, 1, 1, 0]


@pytest.mark.parametrize("text", ["", "0\n1\n2\n", "0\n0.5\n", "0\n\n1\n", "0\nx\n", "01\n"])
def test_garbled_bits(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sinc3.read_bits(path)


def test_short_record(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n" * 100)
    with pytest.raises(MeasurementError):
        sinc3.read_bits(path, 20480)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        sinc3.read_bits(tmp_path / "none.txt")
    with pytest.raises(MeasurementError):
        sinc3.read_words(tmp_path / "none.txt")


def test_read_words(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("0\n8388608\n16777216\n33554431\n")
    assert list(sinc3.read_words(path)) == [0, FULL // 2, FULL, 2**25 - 1]


@pytest.mark.parametrize("text", ["", "12\nx\n", "-3\n", "33554432\n", "valid is x\n", "1.5\n"])
def test_garbled_words(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sinc3.read_words(path)


def test_mismatches_in_both_orders():
    reference = np.array([5, 6, 7, 8])
    assert decimator_bench.mismatches(reference, reference) == 0
    assert decimator_bench.mismatches([5, 6, 9, 8], reference) == 1
    assert decimator_bench.mismatches(reference, [5, 6, 9, 8]) == 1
    assert decimator_bench.mismatches([8, 7, 6, 5], reference) == 4


def test_word_count_must_agree():
    with pytest.raises(MeasurementError):
        decimator_bench.mismatches([1, 2, 3], [1, 2, 3, 4])
    with pytest.raises(MeasurementError):
        decimator_bench.mismatches([1, 2, 3, 4], [1, 2, 3])


def test_printed_figure():
    log = "checked cycles = 1818\nvalid strobes = 7\nunknown bits = 0\n"
    assert decimator_bench.printed(log, "valid strobes") == 7
    with pytest.raises(MeasurementError):
        decimator_bench.printed(log, "bits applied")
    with pytest.raises(MeasurementError):
        decimator_bench.printed(log + "unknown bits = 3\n", "unknown bits")
    with pytest.raises(MeasurementError):
        decimator_bench.printed("unknown bits = x\n", "unknown bits")
