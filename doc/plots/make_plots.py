"""Writes the datasheet plots from a signoff run folder: python3 doc/plots/make_plots.py RUN_FOLDER."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kitad.waveforms import read_table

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
