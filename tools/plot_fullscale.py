#!/usr/bin/env python3
"""Plots the full-scale I-only run of the fullscale bench: pin current, unit 0 gates and tail drain."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.fullscale import NAMES, WINDOW_AFTER  # noqa: E402
from measure.waveform import read_wrdata, window_start  # noqa: E402


def main(folder, output, vdd=1.2):
    run = read_wrdata(Path(folder) / "fullscale_i.txt", NAMES)
    time = run["time"]
    start = window_start(time, run["v(lo_tx0)"], vdd / 2, WINDOW_AFTER)
    inside = (time >= start) & (time <= start + 2e-9)
    t = (time[inside] - start) * 1e9

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    axes[0].plot(t, (run["i(vprobe_p)"] - run["i(vprobe_n)"])[inside] * 1e3)
    axes[0].set_ylabel("i(outp) - i(outn) (mA)")
    for name, label in (("v(xdut.g_ip0)", "g_ip0"), ("v(xdut.g_mid0)", "g_mid0"), ("v(lo_tx0)", "lo_tx0")):
        axes[1].plot(t, run[name][inside], label=label)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(t, run["v(xdut.xarray.drain0)"][inside])
    axes[2].set_ylabel("unit 0 tail drain (V)")
    axes[2].set_xlabel("time from lo_tx0 rising (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("Full-scale I-only, fullscale bench at tt (extracted array)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
