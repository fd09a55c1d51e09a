import json
from pathlib import Path

import numpy as np
import pytest

from kitad import bitstream, noise, post, tracking, transfer
from kitad.waveforms import MeasurementError, read_table

CASES = Path(__file__).parent / "cases"
SIGNALS = json.loads((CASES / "signals.json").read_text())
PERIOD = bitstream.PERIOD
EDGE = bitstream.FIRST_EDGE
DELAY = 5e-9


def dout_wave(decided, high=1.2):
    """Piecewise-constant output that takes each decision 5 ns after its edge."""
    time, level = [0.0], [high if decided[0] < 0 else 0.0]
    for cycle, value in enumerate(decided):
        change = EDGE + cycle * PERIOD + DELAY
        time += [change - 1e-12, change + 1e-12]
        level += [level[-1], high if value > 0 else 0.0]
    time.append(EDGE + len(decided) * PERIOD + 2 * DELAY)
    level.append(level[-1])
    return np.array(time), np.array(level)


def pattern(lead, body, cycles=320, count=300):
    lead = (lead * (cycles - count))[: cycles - count]
    return np.array(lead + (body * count)[:count])


def spiked_time(cycles=320, steps=40):
    return np.linspace(0, EDGE + cycles * PERIOD, cycles * steps + 1)


def add_spike(time, error, cycle, phase, volts):
    instant = EDGE + (cycle + phase) * PERIOD
    error[np.argmin(np.abs(time - instant))] += volts


# tables

def test_table_reads_columns_by_name():
    table = read_table(CASES / "tables" / "good.txt", ["time", "V(b)"])
    assert table["v(b)"] == pytest.approx([2.0, 2.5, 3.0])


@pytest.mark.parametrize("name", ["garbled", "ragged", "empty", "backwards", "nan"])
def test_bad_table_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / "tables" / f"{name}.txt")


def test_missing_table_and_vector_fail():
    with pytest.raises(MeasurementError, match="no such"):
        read_table(CASES / "tables" / "absent.txt")
    with pytest.raises(MeasurementError, match="no vector"):
        read_table(CASES / "tables" / "good.txt", ["time", "v(c)"])


# bitstream

@pytest.mark.parametrize("case", SIGNALS["bitstream"])
def test_bitstream_mean(case):
    decided = pattern(case["lead"], case["body"])
    time, level = dout_wave(decided)
    read = bitstream.decisions(time, level, 1.2, 320)
    assert np.array_equal(read, decided)
    assert bitstream.mean_of_last(read) == pytest.approx(case["mean"], abs=1e-12)


def test_bitstream_short_run_fails():
    time, level = dout_wave(pattern([1], [1, -1], cycles=200, count=150))
    with pytest.raises(MeasurementError, match="before cycle"):
        bitstream.decisions(time, level, 1.2, 320)
    with pytest.raises(MeasurementError, match="fewer than 300"):
        bitstream.mean_of_last(np.ones(299))


# tracking

@pytest.mark.parametrize("case", SIGNALS["tracking"])
def test_worst_tracking_window_and_sign(case):
    time = spiked_time()
    error = np.zeros_like(time)
    for cycle, phase, volts in case["spikes"]:
        add_spike(time, error, cycle, phase, volts)
    vy1 = 1.1 + 0.1 * np.sin(time * 1e5)
    vy2 = np.full_like(time, 1.45)
    vy3 = np.full_like(time, 1.2)
    measured = tracking.tracking_error(vy1 - vy2 + vy3 + error, vy1, vy2, vy3)
    worst = tracking.worst_tracking(time, measured, EDGE + 20 * PERIOD, EDGE + 320 * PERIOD)
    assert worst == pytest.approx(case["worst"], abs=1e-9)


def test_tracking_window_outside_run_fails():
    time = spiked_time(cycles=10)
    with pytest.raises(MeasurementError, match="outside"):
        tracking.worst_tracking(time, np.zeros_like(time), 0.0, 1.0)


@pytest.mark.parametrize("case", SIGNALS["settle"])
def test_settle_time(case):
    time = np.arange(0, 100.05, 0.1) * 1e-6
    good = time >= case["good_from_us"] * 1e-6 - 1e-12
    settled = tracking.settle_time(time, good, case["since_us"] * 1e-6)
    if case["settle_us"] is None:
        assert settled is None
    else:
        assert settled * 1e6 == pytest.approx(case["settle_us"], abs=1e-6)


# transfer

@pytest.mark.parametrize("case", SIGNALS["transfer"])
def test_transfer_figures(case):
    means = {float(volts): mean for volts, mean in case["means"].items()}
    assert transfer.transfer_err(means) == pytest.approx(case["transfer_err"], abs=1e-8)
    assert transfer.rise_min(means) == pytest.approx(case["rise_min"], abs=1e-12)
    reordered = dict(reversed(list(means.items())))
    assert transfer.rise_min(reordered) == pytest.approx(case["rise_min"], abs=1e-12)


def test_transfer_needs_two_points():
    with pytest.raises(MeasurementError):
        transfer.transfer_err({0.0: 0.0})


# DOUT against DCLK

def clock_wave(cycles, delay, high=1.2, phase=0.5):
    """DCLK rising at phase of each period after the CLK edge, plus delay, and falling half a period later."""
    time, level = [0.0], [0.0]
    for cycle in range(cycles):
        rise = EDGE + (cycle + phase) * PERIOD + delay
        fall = rise + PERIOD / 2
        time += [rise - 1e-12, rise + 1e-12, fall - 1e-12, fall + 1e-12]
        level += [0.0, high, high, 0.0]
    return np.array(time), np.array(level)


def on_one_grid(*waves):
    time = np.unique(np.concatenate([wave[0] for wave in waves]))
    return [time] + [np.interp(time, *wave) for wave in waves]


def test_sampling_margins_known():
    decided = [1, -1, -1, 1, 1, -1, 1, -1] * 5
    time, dout, dclk = on_one_grid(dout_wave(decided), clock_wave(len(decided), 3e-9))
    setup, hold = bitstream.sampling_margins(time, dout, dclk, 1.2, 0, time[-1])
    assert setup == pytest.approx(PERIOD / 2 - 2e-9, abs=1e-12)
    assert hold == pytest.approx(PERIOD / 2 + 2e-9, abs=1e-12)


def test_sampling_margins_take_the_rising_edge():
    # DCLK rising 1 ns after DOUT moves: the falling edge would read half a period more
    decided = [1, -1] * 10
    time, dout, dclk = on_one_grid(dout_wave(decided), clock_wave(len(decided), 6e-9, phase=0))
    setup, hold = bitstream.sampling_margins(time, dout, dclk, 1.2, 0, time[-1])
    assert setup == pytest.approx(1e-9, abs=1e-12)
    assert hold == pytest.approx(PERIOD - 1e-9, abs=1e-12)


@pytest.mark.parametrize("late", [1, 18])
def test_sampling_margins_worst_edge_either_end(late):
    decided = [1, -1] * 10
    time, dout = dout_wave(decided)
    moved = EDGE + late * PERIOD + DELAY
    time = np.where(np.abs(time - moved) < 1e-11, time + 45e-9, time)
    time, dout, dclk = on_one_grid((time, dout), clock_wave(len(decided), 3e-9))
    setup, _ = bitstream.sampling_margins(time, dout, dclk, 1.2, 0, time[-1])
    assert setup == pytest.approx(PERIOD / 2 - 47e-9, abs=1e-12)


def test_sampling_margins_need_edges_and_changes():
    time, dout, dclk = on_one_grid(dout_wave([1, -1] * 4), clock_wave(8, 3e-9))
    with pytest.raises(MeasurementError, match="no rising edge"):
        bitstream.sampling_margins(time, dout, np.zeros_like(time), 1.2, 0, time[-1])
    with pytest.raises(MeasurementError, match="never changes"):
        bitstream.sampling_margins(time, np.zeros_like(time), dclk, 1.2, 0, time[-1])
    with pytest.raises(MeasurementError, match="equal arrays"):
        bitstream.sampling_margins(time, dout[:-1], dclk, 1.2, 0, time[-1])


# whole bench scripts

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9g")


def channel_tables(folder):
    time = spiked_time()
    for tag, run in SIGNALS["channel"]["runs"].items():
        decided = np.array([1] * 20 + [1] * run["plus"] + [-1] * (300 - run["plus"]))
        dout = np.interp(time, *dout_wave(decided))
        dclk = np.interp(time, *clock_wave(322, 3e-9))
        columns = {"time": time, "dout": dout, "dvdd": np.full_like(time, 1.2), "dclk": dclk}
        for stage in post.STAGES:
            error = np.zeros_like(time)
            for cycle, phase, where, volts in run["spikes"]:
                if where == stage:
                    add_spike(time, error, cycle, phase, volts)
            y1, y2, y3 = 1.1 + 0.05 * np.cos(time * 3e5), np.full_like(time, 0.75), np.full_like(time, 1.1)
            columns.update({f"{stage}_x": y1 - y2 + y3 + error, f"{stage}_y1": y1,
                            f"{stage}_y2": y2, f"{stage}_y3": y3})
        write_table(folder / f"channel_{tag}.txt", columns)


def test_channel_script(tmp_path):
    channel_tables(tmp_path)
    figures = dict(line.split(" = ") for line in post.channel(tmp_path))
    expected = SIGNALS["channel"]
    assert float(figures["transfer_err"]) == pytest.approx(expected["transfer_err"], abs=1e-5)
    assert float(figures["rise_min"]) == pytest.approx(expected["rise_min"], abs=1e-5)
    assert float(figures["x_track_mv"]) == pytest.approx(expected["x_track_mv"], abs=1e-3)
    assert float(figures["int1_z_start_m20_v"]) == pytest.approx(1.15, abs=1e-4)
    # DOUT moves 5 ns after CLK rises and DCLK 3 ns after CLK falls, both smeared by the coarse grid
    assert float(figures["dout_setup_ns"]) == pytest.approx(PERIOD / 2 * 1e9 - 2, abs=30)
    assert float(figures["dout_hold_ns"]) == pytest.approx(PERIOD / 2 * 1e9 + 2, abs=30)


def test_channel_script_missing_run_fails(tmp_path):
    channel_tables(tmp_path)
    (tmp_path / "channel_0.txt").unlink()
    with pytest.raises(MeasurementError, match="no such"):
        post.channel(tmp_path)


@pytest.mark.parametrize("case", SIGNALS["startup"])
def test_startup_script(tmp_path, case):
    time = np.arange(0, 90.05, 0.1) * 1e-6
    vcm = np.full_like(time, 1.1)
    va_from = case.get("va_from_us", 12.0) * 1e-6 - 1e-12
    columns = {"time": time, "va": np.where(time >= va_from, 1.3, 1.1), "vcm": vcm}
    for stage in ("amp",) + post.STAGES:
        y1, y2, y3 = np.full_like(time, 1.3), np.full_like(time, 1.65), np.full_like(time, 1.67)
        error = np.zeros_like(time)
        if stage == case["stage"]:
            until = 1.0 if case["settled_us"] is None else case["settled_us"] * 1e-6 - 1e-12
            error[time < until] = 0.1
        columns.update({f"{stage}_x": y1 - y2 + y3 + error, f"{stage}_y1": y1,
                        f"{stage}_y2": y2, f"{stage}_y3": y3})
    write_table(tmp_path / "startup.txt", columns)
    figures = dict(line.split(" = ") for line in post.startup(tmp_path))
    assert float(figures["settle_us"]) == pytest.approx(case["expect_us"], abs=1e-6)


def test_post_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["channel"])


# noise summary

def test_noise_share_counts_each_device_once():
    values = noise.read_integrated(CASES / "noise" / "summary.raw")
    rms, part = noise.share(values, r"xddcc\.xmpo")
    assert rms == pytest.approx(3.0e-6, rel=1e-9)
    assert part == pytest.approx(0.36, rel=1e-9)
    rms, part = noise.share(values, post.INT1)
    assert rms == pytest.approx(2.6457513e-6, rel=1e-7)
    assert part == pytest.approx(0.28, rel=1e-6)


@pytest.mark.parametrize("name", ["cut", "garbled", "absent"])
def test_bad_noise_summary_fails(name):
    with pytest.raises(MeasurementError):
        noise.read_integrated(CASES / "noise" / f"{name}.raw")


def test_noise_share_without_match_fails():
    values = noise.read_integrated(CASES / "noise" / "summary.raw")
    with pytest.raises(MeasurementError, match="no device"):
        noise.share(values, r"xcmp\.")


def test_noise_groups_split_the_total():
    values = noise.read_integrated(CASES / "noise" / "summary.raw")
    split = noise.groups(values, [("pairs", r"xmpy3\."), ("output", r"xmpo[xz]\.")])
    assert split["pairs"] == pytest.approx(3.0e-6, rel=1e-9)
    assert split["output"] == pytest.approx(3.0e-6, rel=1e-9)
    assert split["rest"] == pytest.approx(2.6457513e-6, rel=1e-7)


def test_noise_group_takes_first_match():
    values = noise.read_integrated(CASES / "noise" / "summary.raw")
    split = noise.groups(values, [("pairs", r"xmpy3\."), ("amplifier", r"xamp\.")])
    assert split["pairs"] == pytest.approx(3.0e-6, rel=1e-9)
    assert split["amplifier"] == pytest.approx(3.0e-6, rel=1e-9)
    with pytest.raises(MeasurementError, match="no device in group output"):
        noise.groups(values, [("amplifier", r"xamp\."), ("output", r"xmpo")])


def test_noise_groups_that_do_not_add_up_fail():
    values = noise.read_integrated(CASES / "noise" / "summary.raw")
    values["inoise_total"] *= 2
    with pytest.raises(MeasurementError, match="not"):
        noise.groups(values, [("pairs", r"xmpy3\.")])


def test_noise_script_needs_every_group(tmp_path):
    (tmp_path / "noise_summary.raw").write_text((CASES / "noise" / "summary.raw").read_text())
    (tmp_path / "cells.spice").write_text((CASES / "extracted" / "int1_schematic.spice").read_text())
    with pytest.raises(MeasurementError, match="no device in group"):
        post.noise_summary(tmp_path)


def test_noise_script_needs_the_cell_netlist(tmp_path):
    (tmp_path / "noise_summary.raw").write_text((CASES / "noise" / "summary.raw").read_text())
    with pytest.raises(MeasurementError, match="no cell netlist"):
        post.noise_summary(tmp_path)


def test_extracted_devices_get_schematic_names():
    schematic = (CASES / "extracted" / "int1_schematic.spice").read_text()
    extracted = (CASES / "extracted" / "int1_extracted.spice").read_text()
    names = noise.extracted_names(extracted, schematic)
    assert names == {"x0": "xr0", "x1": "xddcc.xmpox", "x2": "xddcc.xmpy3", "x3": "xdummy3"}
    assert noise.extracted_names(schematic, schematic) == {}


def test_extracted_device_without_a_match_fails():
    schematic = (CASES / "extracted" / "int1_schematic.spice").read_text()
    extracted = (CASES / "extracted" / "int1_extracted.spice").read_text().replace(" IN ", " DAC ")
    with pytest.raises(MeasurementError, match="matches no schematic device"):
        noise.extracted_names(extracted, schematic)


def test_renamed_noise_entries_join_their_group():
    values = {"inoise_total_n.xint1.xcore.x1.nsg13_hv_pmos": 1.0,
              "inoise_total_n.xint1.xcore.x1.nsg13_hv_pmos_flicker": 0.5,
              "inoise_total_n.xamp.xddcc.x1.nsg13_hv_pmos": 2.0}
    renamed = noise.rename(values, "inoise_total_n.xint1.xcore.", {"x1": "xddcc.xmpox"})
    assert set(renamed) == {"inoise_total_n.xint1.xcore.xddcc.xmpox.nsg13_hv_pmos",
                            "inoise_total_n.xint1.xcore.xddcc.xmpox.nsg13_hv_pmos_flicker",
                            "inoise_total_n.xamp.xddcc.x1.nsg13_hv_pmos"}
