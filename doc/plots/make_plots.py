"""Writes the datasheet plots from a signoff run folder: python3 doc/plots/make_plots.py RUN_FOLDER."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal.windows import blackmanharris

from kitad import bitstream, model, sndr
from kitad.waveforms import read_table

TRANSFER_CYCLES = 4096

run = Path(sys.argv[1])
here = Path(__file__).parent

# channel at tt, +20 mV
table = read_table(run / "channel" / "tt" / "channel_20.txt")
time = table["time"] * 1e6
figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
axes[0].plot(time, table["int1_y1"], lw=0.6)
axes[0].set_ylabel("x1 (V)")
axes[1].plot(time, table["int2_y1"], lw=0.6)
axes[1].set_ylabel("x2 (V)")
axes[2].plot(time, table["dout"], lw=0.3)
axes[2].set_ylabel("DOUT (V)")
axes[2].set_xlabel("time (us)")
axes[2].set_xlim(100, 140)
figure.suptitle("channel at tt, +20 mV at the bridge (int1 extracted, the rest schematic)")
figure.tight_layout()
figure.savefig(here / "channel_tt_p20.png", dpi=80)

# start-up at tt
table = read_table(run / "startup" / "tt" / "startup.txt")
time = table["time"] * 1e6
figure, axis = plt.subplots(figsize=(7, 3))
axis.plot(time, table["va"] - table["vcm"], label="VA - VCM")
axis.plot(time, table["int1_y1"] - table["vcm"], label="x1 - VCM", lw=0.6)
axis.plot(time, table["int2_y1"] - table["vcm"], label="x2 - VCM", lw=0.6)
axis.axvline(10, color="grey", lw=0.5)
axis.set_xlabel("time (us)")
axis.set_ylabel("V")
axis.legend(fontsize=8)
axis.set_title("supply ramp to 10 us, +20 mV, tt (int1 extracted, the rest schematic)")
figure.tight_layout()
figure.savefig(here / "startup_tt.png", dpi=80)

# recovery at tt, int1 started at its upper rail
table = read_table(run / "recovery" / "tt" / "recovery_int1_high.txt")
time = table["time"] * 1e6
figure, axis = plt.subplots(figsize=(7, 3))
axis.plot(time, table["int1_y1"] - table["vcm"], label="x1 - VCM", lw=0.6)
axis.plot(time, table["int2_y1"] - table["vcm"], label="x2 - VCM", lw=0.6)
axis.plot(time, table["hold"] / table["avdd"], label="hold (share of AVDD)", lw=0.8)
axis.set_xlabel("time (us)")
axis.set_ylabel("V")
axis.legend(fontsize=8)
axis.set_title("recovery from int1's upper rail, 0 mV, tt (int1 extracted)")
figure.tight_layout()
figure.savefig(here / "recovery_tt.png", dpi=80)

# model output spectra, from the bits of the SNDR bench
corners = ("slow_cold", "fast_hot")
figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
for axis, corner in zip(axes, corners):
    bits = sndr.read_bits(run / "model_sndr" / corner / "bits.txt")
    signal = 2.0 * bits[-sndr.RECORD:] - 1
    window = blackmanharris(signal.size, sym=False)
    power = np.abs(np.fft.rfft(signal * window)) ** 2
    # full scale: a sine of amplitude 1 peaks at 0 dBFS
    power /= (np.sum(window) / 2) ** 2
    frequency = np.fft.rfftfreq(signal.size, 1 / sndr.RATE)
    result = sndr.sndr(bits)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), lw=0.4)
    axis.axvline(sndr.BAND, color="grey", lw=0.5)
    axis.set_ylim(-160, 0)
    axis.set_ylabel("dBFS")
    axis.set_title(f"{corner}: SNDR {result.sndr_db:.1f} dB, 12.5 mV at 200 Hz (model)", fontsize=9)
axes[-1].set_xlabel("frequency (Hz)")
figure.tight_layout()
figure.savefig(here / "spectrum.png", dpi=80)

# input-referred noise density from the .noise runs behind the model
figure, axis = plt.subplots(figsize=(7, 3))
for corner in corners:
    table = read_table(run / "model_sndr" / corner / "blocks" / "noise_spectrum.txt")
    axis.loglog(table["frequency"], table["density"] * 1e9, label=corner)
axis.axvline(2e3, color="grey", lw=0.5)
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("nV/sqrt(Hz)")
axis.legend(fontsize=8)
axis.set_title("noise of amplifier and int1 at the bridge (.noise estimate, int1 extracted)")
figure.tight_layout()
figure.savefig(here / "noise_density.png", dpi=80)

# transfer of the model at each corner's parameters, with the transistor channel's means
inputs = np.linspace(-0.030, 0.030, 25)
figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
for corner in corners:
    parameters = json.loads((run / "model_sndr" / corner / "parameters.json").read_text())
    parameters.pop("noise", None)
    means = []
    for volts in inputs:
        bits = model.run(parameters, TRANSFER_CYCLES, vin=float(volts))
        means.append(np.mean(2.0 * bits[64:] - 1))
    means = np.array(means)
    axes[0].plot(inputs * 1e3, means, label=f"model, {corner}")
    axes[1].plot(inputs * 1e3, (means - inputs / 0.035) * 1e3, label=f"model, {corner}")
for corner in ("tt",) + corners:
    measured = {}
    for millivolts in (-20, 0, 20):
        table = read_table(run / "channel" / corner / f"channel_{millivolts}.txt")
        decided = bitstream.decisions(table["time"], table["dout"], float(np.median(table["dvdd"])), 320)
        measured[millivolts] = bitstream.mean_of_last(decided, 300)
    points = np.array(sorted(measured))
    values = np.array([measured[point] for point in points])
    axes[0].plot(points, values, "o", label=f"transistors, {corner}")
    axes[1].plot(points, (values - points / 35) * 1e3, "o", label=f"transistors, {corner}")
axes[0].set_ylabel("bitstream mean")
axes[1].set_ylabel("mean - v/35 mV (1e-3)")
axes[1].set_xlabel("bridge input (mV)")
axes[0].legend(fontsize=7)
figure.suptitle(f"transfer: model over {TRANSFER_CYCLES - 64} cycles, transistors over the last 300 of 320")
figure.tight_layout()
figure.savefig(here / "transfer.png", dpi=80)
