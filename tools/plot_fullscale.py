#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.fullscale import NAMES, WINDOW_AFTER  # noqa: E402
from measure.waveform import read_wrdata, window_start  # noqa: E402


def save(figure, output):
    # A 32-colour palette keeps the picture near 20 kB with no visible loss.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(output, optimize=True)


def main(folder, output, run_name, vdd=1.2):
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
    figure.text(0.01, 0.005, run_name, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the fullscale bench at tt")
    parser.add_argument("output")
    parser.add_argument("--run", default="", help="the run that made the folder, for the footer")
    arguments = parser.parse_args()
    main(arguments.folder, arguments.output, arguments.run)
