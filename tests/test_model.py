import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kitad import model

ROOT = Path(__file__).parent.parent
IDEAL = ROOT / "model" / "ideal.json"
CASES = Path(__file__).parent / "cases" / "model"
PERIOD = 9.765625e-07
FULL_SCALE = 0.035


def ideal():
    return json.loads(IDEAL.read_text())


def mean(bits, start=0):
    return float(np.mean(2.0 * bits[start:] - 1))


def exact_loop(cycles, vin=0.0, amplitude=0.0, frequency=200.0):
    """Bits of the ideal loop, each period integrated in closed form.

    int1 integrates 10 vin(t) - vdac1 and int2 integrates x1 - vdac2, with the nominal R and C.
    """
    a1, a2 = 4e-5 / 3.12e-10, (1 / 300e3) / 1.3e-11
    level1, level2 = (-0.35, 0.35), (-0.0875, 0.0875)
    w = 2 * math.pi * frequency

    def advance(v1, v2, d, start, length):
        stop = start + length
        cos0, cos1 = math.cos(w * start), math.cos(w * stop)
        swing = 10 * amplitude / w
        v1_end = v1 + a1 * (swing * (cos0 - cos1) + (10 * vin - level1[d]) * length)
        area = (v1 - level2[d]) * length + a1 * (swing * (cos0 * length - (math.sin(w * stop) - math.sin(w * start)) / w)
                                                 + (10 * vin - level1[d]) * length ** 2 / 2)
        return v1_end, v2 + a2 * area

    v1, v2, d = 2.5 * vin, 0.0, 0
    v1, v2 = advance(v1, v2, d, 0.0, model.FIRST_EDGE)
    bits = np.empty(cycles, dtype=np.int8)
    for k in range(cycles):
        d = int(v2 > 0)
        bits[k] = d
        v1, v2 = advance(v1, v2, d, model.FIRST_EDGE + k * PERIOD, PERIOD)
    return bits


def static_mean(params, vin):
    """Bitstream mean of a loop with lossless int2 and no edge charge, from int1's mean current."""
    amp = params["amplifier"]
    va = amp["a0"] + amp["a1"] * vin + amp["a2"] * vin ** 2 + amp["a3"] * vin ** 3
    current = [np.polyval(params["int1"]["current"][d][::-1], va - params["dac"]["int1"][d]) for d in (0, 1)]
    ones = current[0] / (current[0] - current[1])
    return 2 * ones - 1


# ideal loop

@pytest.mark.parametrize("vin", [0.02, -0.02])
def test_ideal_means_at_20_mv(vin):
    bits = model.run(IDEAL, 320, vin=vin)
    assert bits.size == 320
    assert mean(bits, 20) == pytest.approx(vin / FULL_SCALE, abs=0.01)


@pytest.mark.parametrize("vin", [0.003, -0.003, 0.012, -0.012])
def test_sign_follows_the_input(vin):
    value = mean(model.run(IDEAL, 2000, vin=vin), 100)
    assert np.sign(value) == np.sign(vin)
    assert value == pytest.approx(vin / FULL_SCALE, abs=0.003)


@pytest.mark.parametrize("vin, tone", [(0.0137, None), (-0.0071, None), (None, (0.0125, 200.0))])
def test_bits_match_the_exact_loop(vin, tone):
    cycles = 3000
    if tone is None:
        expected = exact_loop(cycles, vin=vin)
    else:
        expected = exact_loop(cycles, amplitude=tone[0], frequency=tone[1])
    bits = model.run(IDEAL, cycles, vin=vin, tone=tone)
    assert np.array_equal(bits, expected)


# each term of the parameter file

@pytest.mark.parametrize("stage, current, vin", [
    ("offset current", [[4e-7, 4e-5, 0, 0], [4e-7, 4e-5, 0, 0]], 0.0),
    ("square term", [[0, 4e-5, 4e-6, 0], [0, 4e-5, 4e-6, 0]], 0.0),
    ("cubic term", [[0, 4e-5, 0, -1e-5], [0, 4e-5, 0, -1e-5]], 0.02),
    ("slope by DAC state", [[0, 4e-5, 0, 0], [0, 4.4e-5, 0, 0]], 0.01),
])
def test_int1_current_terms(stage, current, vin):
    params = ideal()
    params["int1"]["current"] = current
    expected = static_mean(params, vin)
    assert abs(expected - vin / FULL_SCALE) > 0.02, stage
    assert mean(model.run(params, 4000, vin=vin), 200) == pytest.approx(expected, abs=0.0015)


def test_amplifier_terms():
    params = ideal()
    params["amplifier"] = {"a0": 0.01, "a1": 9.0, "a2": 40.0, "a3": -300.0}
    expected = static_mean(params, 0.02)
    assert mean(model.run(params, 4000, vin=0.02), 200) == pytest.approx(expected, abs=0.0015)


@pytest.mark.parametrize("fraction", [-0.05, 0.05])
def test_int1_loss(fraction):
    # C1 dv1/dt = c1 (10 vin - vdac1) + g v1, and the lossless int2 holds the mean of v1 at that of vdac2
    params = ideal()
    params["int1"]["loss"] = fraction * 4e-5
    expected = 0.2 / (0.35 - fraction * 0.0875)
    value = mean(model.run(params, 6000, vin=0.02), 200)
    assert abs(expected - 0.02 / FULL_SCALE) > 0.006
    assert value == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("rise, fall, sign", [(10e-9, 0.0, 1), (0.0, 10e-9, -1)])
def test_edge_delay_direction(rise, fall, sign):
    # a rising Y2 edge that comes late leaves the higher current on for its delay, so it adds
    # charge, and the mean moves by the residue times the transition density over the period
    params = ideal()
    params["int1"]["edge_rise"] = [rise, 0.0, 0.0]
    params["int1"]["edge_fall"] = [fall, 0.0, 0.0]
    bits = model.run(params, 6000, vin=0.0)
    density = np.mean(bits[201:] != bits[200:-1])
    value = mean(bits, 200)
    assert value == pytest.approx(sign * 10e-9 * density / PERIOD, abs=0.0015)
    assert abs(value) > 0.005


@pytest.mark.parametrize("vin", [0.02, -0.02])
def test_edge_delay_follows_va(vin):
    # 50 ns/V of VA: +10 ns for rising edges at +20 mV, -10 ns at -20 mV
    params = ideal()
    params["int1"]["edge_rise"] = [0.0, 5e-8, 0.0]
    bits = model.run(params, 6000, vin=vin)
    plain = model.run(IDEAL, 6000, vin=vin)
    density = np.mean(bits[201:] != bits[200:-1])
    shift = mean(bits, 200) - mean(plain, 200)
    assert shift == pytest.approx(np.sign(vin) * 1e-8 * density / PERIOD, abs=0.0015)


def test_dac_levels_move_the_mean():
    # vdac1 = 0.05 + 0.35 (2 D - 1), so 10 vin = 0.05 + 0.35 mean
    params = ideal()
    params["dac"]["int1"] = [-0.3, 0.4]
    value = mean(model.run(params, 4000, vin=0.02), 200)
    assert value == pytest.approx((0.2 - 0.05) / 0.35, abs=0.0015)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_comparator_offset_moves_int2(offset):
    # the lossless loop keeps the mean, and int2 settles round the offset instead
    params = ideal()
    params["comparator"]["offset"] = offset
    plain, shifted = {}, {}
    model.run(IDEAL, 2000, vin=0.0, summary=plain)
    bits = model.run(params, 2000, vin=0.0, summary=shifted)
    middle = (shifted["int2_max"] + shifted["int2_min"]) / 2 - (plain["int2_max"] + plain["int2_min"]) / 2
    assert middle == pytest.approx(offset, abs=0.005)
    assert mean(bits, 200) == pytest.approx(0.0, abs=0.002)


def test_integrator_clips():
    params = ideal()
    params["int1"]["high"] = 0.05
    summary = {}
    model.run(params, 500, vin=0.03, summary=summary)
    assert summary["int1_max"] == pytest.approx(0.05)
    summary = {}
    model.run(IDEAL, 500, vin=0.03, summary=summary)
    assert summary["int1_max"] > 0.1


# the amplifier's tone response

def projection(bits, harmonic, periods):
    """Cosine and sine amplitude of the bitstream at a harmonic of the 200 Hz tone, as +-1."""
    n = np.arange(bits.size)
    phase = 2 * np.pi * harmonic * periods * n / bits.size + 2 * np.pi * harmonic * 200.0 * model.FIRST_EDGE
    signal = 2.0 * bits - 1
    return 2 * np.mean(signal * np.cos(phase)), 2 * np.mean(signal * np.sin(phase))


@pytest.mark.parametrize("term, index", [("cosine", 0), ("sine", 1)])
def test_tone_harmonic_reaches_the_bitstream(term, index):
    # a third harmonic of 1.25 mV at VA is 0.125 mV at the bridge, 0.00357 of full scale
    params = ideal()
    params["tone"][term][3] = 1.25e-3
    periods = 8
    cycles = int(periods / 200.0 / PERIOD)
    bits = model.run(params, cycles, tone=(0.0125, 200.0))
    plain = model.run(IDEAL, cycles, tone=(0.0125, 200.0))
    found = np.array(projection(bits, 3, periods)) - np.array(projection(plain, 3, periods))
    assert found[index] == pytest.approx(1.25e-3 / 10 / FULL_SCALE, rel=0.1)
    assert abs(found[1 - index]) < 0.1 * 1.25e-3 / 10 / FULL_SCALE
    fundamental = projection(plain, 1, periods)
    assert fundamental[1] == pytest.approx(0.0125 / FULL_SCALE, rel=0.02)


def test_tone_offset_moves_the_mean():
    params = ideal()
    params["tone"]["cosine"][0] = 0.05
    cycles = int(4 / 200.0 / PERIOD)
    bits = model.run(params, cycles, tone=(0.0125, 200.0))
    assert mean(bits) - mean(model.run(IDEAL, cycles, tone=(0.0125, 200.0))) == pytest.approx(0.005 / FULL_SCALE, abs=0.002)


@pytest.mark.parametrize("tone", [(0.01, 200.0), (0.0125, 100.0)])
def test_tone_other_than_the_response_fails(tone):
    with pytest.raises(model.ModelError):
        model.run(IDEAL, 100, tone=tone)


def test_tone_run_needs_a_response():
    params = ideal()
    params.pop("tone")
    with pytest.raises(model.ModelError):
        model.run(params, 100, tone=(0.0125, 200.0))
    assert model.run(params, 100, vin=0.01).size == 100


# noise

def test_noise_seed():
    case = CASES / "corner_like.json"
    first = model.run(case, 1000, vin=0.005, noise_seed=3)
    again = model.run(case, 1000, vin=0.005, noise_seed=3)
    other = model.run(case, 1000, vin=0.005, noise_seed=4)
    quiet = model.run(case, 1000, vin=0.005)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, quiet)


def test_noise_seed_needs_a_spectrum():
    with pytest.raises(model.ModelError):
        model.run(IDEAL, 100, vin=0.0, noise_seed=1)


# garbled parameters

def garble(change):
    params = ideal()
    change(params)
    return params


GARBLED = {
    "missing block": lambda p: p.pop("int2"),
    "missing key": lambda p: p["int1"].pop("loss"),
    "missing amplifier term": lambda p: p["amplifier"].pop("a3"),
    "unknown key": lambda p: p.update(nosie={"frequency": [1, 10], "density": [1e-7, 1e-7]}),
    "unknown block key": lambda p: p["int1"].update(edge_rize=[0, 0, 0]),
    "short current": lambda p: p["int1"]["current"].pop(),
    "short polynomial": lambda p: p["int2"]["current"][1].pop(),
    "long edge": lambda p: p["int1"]["edge_fall"].append(0.0),
    "short dac": lambda p: p["dac"]["int2"].pop(),
    "not finite": lambda p: p["int1"].update(cap=float("nan")),
    "infinite": lambda p: p["int2"]["current"][0].__setitem__(1, float("inf")),
    "text": lambda p: p["comparator"].update(offset="0.0"),
    "no cap": lambda p: p["int2"].update(cap=0.0),
    "range": lambda p: p["int1"].update(low=2.0),
    "dac swapped": lambda p: p["dac"].update(int1=[0.35, -0.35]),
    "no period": lambda p: p.update(period=0.0),
    "garbled noise": lambda p: p.update(noise={"frequency": [10, 1], "density": [1e-7, 1e-7]}),
    "short tone": lambda p: p["tone"]["sine"].pop(),
    "tone without frequency": lambda p: p["tone"].pop("frequency"),
    "tone of no amplitude": lambda p: p["tone"].update(amplitude=0.0),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_parameters_raise(name):
    with pytest.raises(model.ModelError):
        model.run(garble(GARBLED[name]), 10, vin=0.0)


def test_garbled_files_fail_on_the_command_line(tmp_path):
    missing = tmp_path / "missing.json"
    broken = tmp_path / "broken.json"
    broken.write_text(IDEAL.read_text()[:-20])
    nan = tmp_path / "nan.json"
    nan.write_text(json.dumps(garble(GARBLED["not finite"])))
    for path in (missing, broken, nan):
        result = subprocess.run([sys.executable, "-m", "kitad.model", "--params", str(path), "--dc", "0.01",
                                 "--cycles", "10", "--bits", str(tmp_path / "bits.txt")],
                                capture_output=True, text=True, cwd=ROOT)
        assert result.returncode != 0, path.name
        assert not (tmp_path / "bits.txt").exists()


def test_bad_run_requests_raise():
    for arguments in ({"cycles": 0, "vin": 0.0}, {"cycles": 10}, {"cycles": 10, "vin": 0.0, "tone": (0.01, 200)},
                      {"cycles": 10, "vin": float("nan")}, {"cycles": 10, "vin": 0.0, "substeps": 0}):
        with pytest.raises(model.ModelError):
            model.run(IDEAL, **arguments)


def test_missing_bits_and_unknown_values_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_bits(tmp_path / "bits.txt", 3)
    for text in ("0\n1\n", "0\n1\nx\n", "0\n1\nz\n", "0\n1\n2\n"):
        (tmp_path / "bits.txt").write_text(text)
        with pytest.raises(model.ModelError):
            model.read_bits(tmp_path / "bits.txt", 3)


# command line as the decimator bench calls it

def test_command_line_tone(tmp_path):
    bits_file = tmp_path / "bits.txt"
    result = subprocess.run([sys.executable, "-m", "kitad.model", "--params", "model/ideal.json",
                             "--tone", "0.0125", "200", "--cycles", "1000", "--bits", str(bits_file)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = bits_file.read_text().splitlines()
    assert len(lines) == 1000 and set(lines) == {"0", "1"}
    assert np.array_equal(np.array(lines, dtype=int), exact_loop(1000, amplitude=0.0125))


def test_command_line_dc_with_relative_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kitad.model", "--params", str(IDEAL), "--dc", "-0.02",
                             "--cycles", "320", "--out", "run"],
                            capture_output=True, text=True, cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    bits = model.read_bits(tmp_path / "run" / "bits.txt", 320)
    assert mean(bits, 20) == pytest.approx(-0.02 / FULL_SCALE, abs=0.01)
    assert (tmp_path / "run" / "model.txt").is_file()


def test_broken_model_source_fails(tmp_path, monkeypatch):
    for name in model.FILES:
        (tmp_path / name).write_text((model.SOURCES / name).read_text())
    (tmp_path / "integrator.sv").write_text((model.SOURCES / "integrator.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "SOURCES", tmp_path)
    with pytest.raises(model.ModelError):
        model.run(IDEAL, 10, vin=0.0, folder=tmp_path / "run")
