#!/usr/bin/env python3
"""Plots the quadrature skew of every fullscale run found under the given spec folders."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^skew_deg\s*=\s*(\S+)", re.MULTILINE)


def skews(folders):
    """Nominal and mismatch skews by corner, from the logs of each run folder."""
    found = {corner: {"nominal": [], "samples": []} for corner in CORNERS}
    for folder in folders:
        for run in sorted(Path(folder).iterdir()):
            corner, _, sample = run.name.partition("_sample_")
            if corner not in found or not run.is_dir():
                continue
            values = [value for log in sorted(run.glob("*.log"))
                      for value in FIGURE.findall(log.read_text(errors="replace"))]
            if len(values) != 1:
                raise SystemExit(f"{run}: expected one skew_deg, found {len(values)}")
            found[corner]["samples" if sample else "nominal"].append(float(values[0]))
    if not any(found[corner]["nominal"] or found[corner]["samples"] for corner in CORNERS):
        raise SystemExit("no fullscale run with a skew figure in " + ", ".join(map(str, folders)))
    return found


def main(output, folders):
    found = skews(folders)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for x, corner in enumerate(CORNERS):
        samples = found[corner]["samples"]
        axis.plot([x + 0.08] * len(samples), samples, "o", color="tab:blue", alpha=0.6,
                  label="mismatch samples" if x == 0 else None)
        axis.plot([x - 0.08] * len(found[corner]["nominal"]), found[corner]["nominal"], "s", color="tab:red",
                  label="nominal" if x == 0 else None)
    for limit in (-5, 5):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylim(-6, 6)
    axis.set_ylabel("Q lag minus 90 degrees (deg)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.suptitle("Quadrature skew, fullscale bench (extracted array)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_skew.py OUTPUT.png SPEC_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
