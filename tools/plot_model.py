#!/usr/bin/env python3
"""Plots the model bench's constellation and ten-tone residual spectrum from one run folder."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND_MHZ = 10
TONE_FLOOR_DBV = -200  # empty bins of the leakage read -300


def columns(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def constellation(folder, output, title):
    data = columns(Path(folder) / "constellation.csv")
    figure, axis = plt.subplots(figsize=(5, 5))
    axis.scatter(data["current_re_ma"], data["current_im_ma"], s=2, c=data["code_i"], cmap="coolwarm")
    for edge in ("code_i", "code_q"):
        other = "code_q" if edge == "code_i" else "code_i"
        for end in (-1023, 1023):
            side = sorted((value, re, im) for value, fixed, re, im in
                          zip(data[other], data[edge], data["current_re_ma"], data["current_im_ma"]) if fixed == end)
            axis.plot([row[1] for row in side], [row[2] for row in side], color="black", linewidth=0.8)
    axis.set_xlabel("Re i_dac (mA)")
    axis.set_ylabel("Im i_dac (mA)")
    axis.set_aspect("equal")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Model constellation, square set every 62 LSB\n{title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def spectrum(folder, output, title):
    data = columns(Path(folder) / "residual_spectrum.csv")
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.axvspan(-BAND_MHZ, BAND_MHZ, color="0.9")
    tones = [(frequency, level) for frequency, level in zip(data["frequency_mhz"], data["leakage_dbv"])
             if level > TONE_FLOOR_DBV]
    axis.plot([frequency for frequency, _ in tones], [level for _, level in tones], "o", markersize=4,
              label="leakage alone")
    axis.plot(data["frequency_mhz"], data["residual_dbv"], marker=".", markersize=3, linewidth=0.8,
              label="residual after cancellation")
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("port voltage (dBV a 1 MHz bin)")
    axis.set_ylim(bottom=min(data["residual_dbv"]) - 5)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"Ten-tone leakage and residual, band shaded\n{title}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(folder, title="model bench"):
    root = Path(__file__).resolve().parent.parent
    constellation(folder, root / "doc" / "model_constellation.png", title)
    spectrum(folder, root / "doc" / "residual_spectrum.png", title)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: plot_model.py RUN_FOLDER [TITLE]")
    main(*sys.argv[1:])
