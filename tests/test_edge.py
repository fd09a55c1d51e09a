import numpy as np
import pytest

from kitad import edge, post
from kitad.bitstream import FIRST_EDGE, PERIOD
from kitad.waveforms import MeasurementError

CYCLES = edge.CYCLES
TAU = 5e-9


def z_current(rise_delay, fall_delay, low=-3.5e-6, high=3.5e-6, cycles=CYCLES, first_rising=True):
    """Z current that steps at each edge after its delay and settles with TAU.

    Y2 alternates from REFN, so its edges rise and fall in turn. Each edge's equivalent delay
    is its own delay plus TAU. The current falls when Y2 rises, as int1's does.
    """
    time = np.linspace(0, FIRST_EDGE + cycles * PERIOD + 20e-9, 60001)
    current = np.full_like(time, high if first_rising else low)
    level = np.full_like(time, 0.75 if first_rising else 1.45)
    rising = first_rising
    for k in range(cycles):
        edge_time = FIRST_EDGE + k * PERIOD + (rise_delay if rising else fall_delay)
        after = time >= edge_time
        before = current[after][0]
        target = low if rising else high
        current[after] = target + (before - target) * np.exp(-(time[after] - edge_time) / TAU)
        level[after] = 1.45 if rising else 0.75
        rising = not rising
    return time, current, level


def test_delays_by_direction():
    time, current, level = z_current(12e-9, 9e-9)
    rising, falling = edge.equivalent_delays(time, current, level, CYCLES, edge.SETTLING)
    assert len(rising) == len(falling) == 4
    assert rising == pytest.approx(17e-9, abs=0.01e-9)
    assert falling == pytest.approx(14e-9, abs=0.01e-9)


@pytest.mark.parametrize("low, high", [(-3.5e-6, 3.5e-6), (1.4e-6, 8.4e-6), (-5.6e-6, 1.4e-6)])
def test_residue_sign_and_size(low, high):
    time, current, level = z_current(12e-9, 9e-9, low, high)
    assert edge.residue(time, current, level, CYCLES, edge.SETTLING) == pytest.approx(3e-9, abs=0.01e-9)
    time, current, level = z_current(9e-9, 12e-9, low, high)
    assert edge.residue(time, current, level, CYCLES, edge.SETTLING) == pytest.approx(-3e-9, abs=0.01e-9)


def test_residue_from_a_falling_start():
    time, current, level = z_current(12e-9, 9e-9, first_rising=False)
    assert edge.residue(time, current, level, CYCLES, edge.SETTLING) == pytest.approx(3e-9, abs=0.01e-9)


def test_edge_error_and_curvature():
    # 2 ns at 0.43 is 30.82 uV, 1 ns at 0.735 is 26.34 uV
    assert edge.edge_error(2e-9, 0.43) * 1e6 == pytest.approx(30.822, abs=1e-3)
    assert edge.edge_error(1e-9, 0.735) * 1e6 == pytest.approx(26.342, abs=1e-3)
    assert edge.curvature({20: 0.0, -20: 30.822e-6, 0: 26.342e-6}) * 1e6 == pytest.approx(-21.862, abs=1e-3)
    with pytest.raises(MeasurementError):
        edge.curvature({-20: 1.0, 0: 0.0, 10: 1.0})


def test_period_without_edge_fails():
    time, current, level = z_current(12e-9, 9e-9)
    held = time > FIRST_EDGE + 6 * PERIOD
    current[held], level[held] = current[held][0], level[held][0]
    with pytest.raises(MeasurementError, match="no DAC edge"):
        edge.equivalent_delays(time, current, level, CYCLES, edge.SETTLING)


def test_short_run_fails():
    time, current, level = z_current(12e-9, 9e-9, cycles=8)
    with pytest.raises(MeasurementError, match="before cycle"):
        edge.equivalent_delays(time, current, level, CYCLES, edge.SETTLING)


def write_tables(folder, residues_ns):
    for millivolts, shift in residues_ns.items():
        # 18 ns is common to both directions and must cancel
        time, current, level = z_current((18 + shift) * 1e-9, 18e-9)
        rows = np.column_stack([time, current, level])
        np.savetxt(folder / f"dac_edge_{millivolts}.txt", rows, header="time iz y2", comments="", fmt="%.12g")


def test_bench_figures(tmp_path):
    write_tables(tmp_path, {-20: 2.0, 0: 1.0, 20: 0.0})
    figures = {name: float(value) for name, value in (line.split(" = ") for line in post.BENCHES["dac_edge"](tmp_path))}
    assert figures["r_m20_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["r_0_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["r_p20_ns"] == pytest.approx(0.0, abs=0.01)
    assert figures["e_m20_uv"] == pytest.approx(30.822, abs=0.2)
    assert figures["e_0_uv"] == pytest.approx(26.342, abs=0.2)
    assert figures["curvature_uv"] == pytest.approx(-21.862, abs=0.5)


def test_bench_missing_table_fails(tmp_path):
    write_tables(tmp_path, {-20: 2.0, 0: 1.0})
    with pytest.raises(MeasurementError, match="no such"):
        edge.dac_edge(tmp_path)


def test_bench_garbled_table_fails(tmp_path):
    write_tables(tmp_path, {-20: 2.0, 0: 1.0, 20: 0.0})
    path = tmp_path / "dac_edge_0.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1) + " 7"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        edge.dac_edge(tmp_path)


def test_bench_table_without_current_fails(tmp_path):
    write_tables(tmp_path, {-20: 2.0, 0: 1.0, 20: 0.0})
    path = tmp_path / "dac_edge_20.txt"
    path.write_text(path.read_text().replace("time iz y2", "time i_z y2", 1))
    with pytest.raises(MeasurementError, match="no vector"):
        edge.dac_edge(tmp_path)
