import numpy as np
import pytest

from kitad import post, recovery
from kitad.bitstream import FIRST_EDGE, PERIOD
from kitad.waveforms import MeasurementError

VCM = 1.1


def channel_state(bad_until_us=None, stage="int1", fault="track", run_us=64.0):
    """A recovering channel: released, every DDCC tracks and both Z sit near VCM, except one fault.

    fault is "track" (X off by 0.1 V), "high" or "low" (that stage's Z 0.6 V off VCM) or "hold"
    (the hold asserted), and lasts until bad_until_us, or to the end where that is None.
    """
    time = np.arange(0, run_us + 1e-6, 0.05) * 1e-6
    bad = np.ones_like(time, dtype=bool) if bad_until_us is None else time < bad_until_us * 1e-6 - 1e-12
    held = bad if fault == "hold" else np.zeros_like(bad)
    columns = {"time": time, "avdd": np.full_like(time, 3.3), "vcm": np.full_like(time, VCM),
               "hold": np.where(held, 3.3, 0.0)}
    for name in recovery.STAGES:
        y1 = VCM + 0.05 * np.sin(time * 2e6)
        y2, y3 = np.full_like(time, 0.75), np.full_like(time, VCM)
        x = y1 - y2 + y3
        if name == stage and fault == "track":
            x = x + np.where(bad, 0.1, 0.0)
        if name == stage and fault in ("high", "low"):
            shift = np.where(bad, 0.6 if fault == "high" else -0.6, 0.0)
            y1, x = y1 + shift, x + shift
        columns.update({f"{name}_x": x, f"{name}_y1": y1, f"{name}_y2": y2, f"{name}_y3": y3})
    return columns


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.9g")


def figures(folder):
    return {name: float(value) for name, value in (line.split(" = ") for line in post.BENCHES["recovery"](folder))}


@pytest.mark.parametrize("stage, fault, until_us", [("amp", "track", 7.5), ("int1", "track", 20.0),
                                                     ("int1", "high", 31.0), ("int2", "low", 12.0),
                                                     ("int2", "hold", 17.2)])
def test_recovery_time(stage, fault, until_us):
    table = channel_state(until_us, stage, fault)
    assert recovery.recovery_time(table) * 1e6 == pytest.approx(until_us, abs=0.051)


def test_never_recovered_reads_run_length():
    table = channel_state(None, "int2", "high")
    assert recovery.recovery_time(table) * 1e6 == pytest.approx(64.0, abs=1e-6)


def test_swing_windows():
    table = channel_state(None, "int2", "track")
    table["int2_x"] = table["int2_y1"] - table["int2_y2"] + table["int2_y3"]
    for stage, inside, outside in (("int1", 0.12, 0.2), ("int2", 0.35, 0.45)):
        for sign in (1, -1):
            table[f"{stage}_y1"] = np.full_like(table["time"], VCM + sign * inside)
            table[f"{stage}_x"] = table[f"{stage}_y1"] - table[f"{stage}_y2"] + table[f"{stage}_y3"]
            assert recovery.recovery_time(table) == 0.0
            table[f"{stage}_y1"] = np.full_like(table["time"], VCM + sign * outside)
            assert recovery.recovery_time(table) * 1e6 == pytest.approx(64.0)
        table[f"{stage}_y1"] = np.full_like(table["time"], VCM)
        table[f"{stage}_x"] = table[f"{stage}_y1"] - table[f"{stage}_y2"] + table[f"{stage}_y3"]


def test_tracking_error_early_in_a_period_is_skipped():
    table = channel_state(None, "int1", "track")
    early = np.mod(table["time"] - FIRST_EDGE, PERIOD) < 0.08 * PERIOD
    table["int1_x"] = table["int1_y1"] - table["int1_y2"] + table["int1_y3"] + np.where(early, 0.3, 0.0)
    assert recovery.recovery_time(table) == 0.0


@pytest.mark.parametrize("order", [(10.0, 40.0), (40.0, 10.0)])
def test_worst_case_in_either_order(tmp_path, order):
    cases = dict(zip(recovery.CASES, (order[0], 5.0, order[1], 15.0)))
    for case, until_us in cases.items():
        write_table(tmp_path / f"recovery_{case}.txt", channel_state(until_us, case[:4], case[5:]))
    read = figures(tmp_path)
    for case, until_us in cases.items():
        assert read[f"recovery_{case}_us"] == pytest.approx(until_us, abs=0.051)
    assert read["recovery_us"] == pytest.approx(40.0, abs=0.051)
    assert read["hold_end_int1_high_us"] == 0.0
    assert read["int1_z_start_int1_high_v"] == pytest.approx(VCM + 0.6, abs=1e-6)


def test_hold_end(tmp_path):
    for case in recovery.CASES:
        write_table(tmp_path / f"recovery_{case}.txt", channel_state(17.2 if case == "int2_low" else None, "int2", "hold"))
    read = figures(tmp_path)
    assert read["hold_end_int2_low_us"] == pytest.approx(17.2, abs=0.051)
    assert read["hold_end_int1_high_us"] == pytest.approx(64.0, abs=1e-6)
    assert read["recovery_us"] == pytest.approx(64.0, abs=1e-6)


def test_missing_case_fails(tmp_path):
    for case in recovery.CASES[:3]:
        write_table(tmp_path / f"recovery_{case}.txt", channel_state(10.0))
    with pytest.raises(MeasurementError, match="no such"):
        recovery.bench(tmp_path)


def test_garbled_case_fails(tmp_path):
    for case in recovery.CASES:
        write_table(tmp_path / f"recovery_{case}.txt", channel_state(10.0))
    path = tmp_path / "recovery_int2_low.txt"
    path.write_text(path.read_text().replace("int2_y1", "int2_z", 1))
    with pytest.raises(MeasurementError, match="no vector"):
        recovery.bench(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200] + ["1e-5 nonsense"] + lines[200:]) + "\n")
    with pytest.raises(MeasurementError):
        recovery.bench(tmp_path)
