import numpy as np
import pytest

from kitad import post, tone
from kitad.waveforms import MeasurementError

F = tone.FREQUENCY
PERIOD = 1 / F


def run(terms, settle=1e-3, step=0.5e-6, offset=0.0, drift=0.0):
    """A settled response: offset plus sum of a cos(k w t) + b sin(k w t) over {k: (a, b)}."""
    time = np.arange(0, settle + PERIOD + step / 2, step)
    values = offset + drift * time
    for k, (a, b) in terms.items():
        values = values + a * np.cos(2 * np.pi * k * F * time) + b * np.sin(2 * np.pi * k * F * time)
    return time, values


def test_known_coefficients():
    time, values = run({1: (0.002, 0.125), 2: (-3e-5, 1e-5), 5: (0.0, -2e-5)}, offset=0.01)
    found = tone.response(time, values)
    assert found.cosine[0] == pytest.approx(0.01, abs=1e-7)
    assert found.sine[1] == pytest.approx(0.125, rel=1e-5)
    assert found.cosine[1] == pytest.approx(0.002, abs=1e-7)
    assert found.cosine[2] == pytest.approx(-3e-5, abs=1e-8)
    assert found.sine[2] == pytest.approx(1e-5, abs=1e-8)
    assert found.sine[5] == pytest.approx(-2e-5, abs=1e-8)
    assert abs(found.sine[3]) < 1e-9


def test_distortion_db_known_answer():
    # third harmonic at 1/1000 of the fundamental, second at 1/2000
    time, values = run({1: (0.0, 0.1), 2: (5e-5, 0.0), 3: (0.0, 1e-4)})
    found = tone.response(time, values)
    assert tone.distortion_db(found, 3, 3) == pytest.approx(-60.0, abs=0.01)
    assert tone.distortion_db(found, 2, 2) == pytest.approx(-66.02, abs=0.01)
    assert tone.distortion_db(found) == pytest.approx(20 * np.log10(np.hypot(5e-5, 1e-4) / 0.1), abs=0.01)


def test_sign_of_the_fundamental():
    time, values = run({1: (0.0, -0.1), 3: (0.0, 1e-4)})
    assert tone.response(time, values).sine[1] == pytest.approx(-0.1, rel=1e-5)


def test_drift_does_not_leak_into_harmonics():
    # 50 uV of drift over the period would read as a -68 dB second harmonic if left in
    time, values = run({1: (0.0, 0.1), 3: (0.0, 1e-5)}, drift=50e-6 / PERIOD)
    found = tone.response(time, values)
    assert tone.distortion_db(found, 2, 2) < -110
    assert tone.distortion_db(found, 3, 3) == pytest.approx(-80.0, abs=0.05)


def test_uneven_steps():
    time, values = run({1: (0.0, 0.1), 2: (1e-4, 0.0)}, step=0.2e-6)
    keep = np.ones(time.size, dtype=bool)
    keep[np.random.default_rng(1).choice(time.size, time.size // 2, replace=False)] = False
    keep[-1] = True
    found = tone.response(time[keep], values[keep])
    assert tone.distortion_db(found, 2, 2) == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("change", ["short", "backwards", "nan", "coarse", "ragged"])
def test_bad_input_fails(change):
    time, values = run({1: (0.0, 0.1)})
    if change == "short":
        time, values = time[-100:], values[-100:]
    elif change == "backwards":
        time = time[::-1].copy()
    elif change == "nan":
        values[10] = np.nan
    elif change == "coarse":
        time, values = time[::400], values[::400]
    else:
        values = values[:-1]
    with pytest.raises(MeasurementError):
        tone.response(time, values)


def test_no_harmonics_fails():
    time, values = run({1: (0.0, 0.1)})
    exact = tone.Response([0.0, 0.0, 0.0], [0.0, 0.1, 0.0])
    with pytest.raises(MeasurementError):
        tone.distortion_db(exact)
    with pytest.raises(MeasurementError):
        tone.distortion_db(tone.Response([0.0, 0.0, 1e-4], [0.0, 0.0, 0.0]))


def write_table(folder, time, out, applied):
    lines = [" time out input"] + [f" {t:.9e} {o:.9e} {i:.9e}" for t, o, i in zip(time, out, applied)]
    (folder / "amp_tone.txt").write_text("\n".join(lines) + "\n")


def test_bench_figures(tmp_path):
    time, applied = run({1: (0.0, tone.AMPLITUDE)})
    _, out = run({1: (0.0, 10.2 * tone.AMPLITUDE), 2: (1.275e-4, 0.0), 3: (0.0, -4.0e-5)})
    write_table(tmp_path, time, out, applied)
    figures = dict(line.split(" = ") for line in post.amp_tone(tmp_path))
    assert float(figures["gain"]) == pytest.approx(10.2, rel=1e-4)
    assert float(figures["h2_db"]) == pytest.approx(-60.0, abs=0.02)
    assert float(figures["h3_db"]) == pytest.approx(-70.07, abs=0.02)
    assert float(figures["harmonics_db"]) == pytest.approx(-59.6, abs=0.05)


@pytest.mark.parametrize("amplitude", [tone.AMPLITUDE / 2, -tone.AMPLITUDE])
def test_bench_with_the_wrong_tone_fails(tmp_path, amplitude):
    time, applied = run({1: (0.0, amplitude)})
    _, out = run({1: (0.0, 0.125), 3: (0.0, 1e-5)})
    write_table(tmp_path, time, out, applied)
    with pytest.raises(MeasurementError):
        post.amp_tone(tmp_path)


def test_bench_without_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.amp_tone(tmp_path)


def test_model_takes_the_terms(tmp_path):
    from kitad import characterise
    time, applied = run({1: (0.0, tone.AMPLITUDE)})
    _, out = run({1: (0.001, 0.1275), 3: (0.0, -4.0e-5)}, offset=0.002)
    write_table(tmp_path, time, out, applied)
    terms = characterise.tone_response(tmp_path)
    assert (terms["amplitude"], terms["frequency"]) == (tone.AMPLITUDE, tone.FREQUENCY)
    assert terms["sine"][1] == pytest.approx(0.1275, rel=1e-5)
    assert terms["cosine"][1] == pytest.approx(0.001, abs=1e-7)
    assert terms["cosine"][0] == pytest.approx(0.002, abs=1e-7)
    assert terms["sine"][3] == pytest.approx(-4.0e-5, abs=1e-8)
    assert len(terms["cosine"]) == len(terms["sine"]) == tone.HARMONICS + 1
    write_table(tmp_path, time, out, -applied)
    with pytest.raises(MeasurementError):
        characterise.tone_response(tmp_path)
