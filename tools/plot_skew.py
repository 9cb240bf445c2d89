#!/usr/bin/env python3
import argparse
import io
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^skew_deg\s*=\s*(\S+)", re.MULTILINE)
LIMIT_DEG = 5.0


def save(figure, output):
    # A 32-colour palette keeps the picture near 20 kB with no visible loss.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(output, optimize=True)


def skews(folders):
    """Nominal and mismatch skews by corner, from the run folders (tt, tt_sample_3, ...) of fullscale."""
    found = {corner: {"nominal": [], "samples": []} for corner in CORNERS}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise SystemExit(f"{folder}: no such run folder")
        for run in sorted(folder.iterdir()):
            corner, _, sample = run.name.partition("_sample_")
            if corner not in found or not run.is_dir():
                continue
            values = [value for log in sorted(run.glob("*.log"))
                      for value in FIGURE.findall(log.read_text(errors="replace"))]
            if len(values) != 1:
                raise SystemExit(f"{run}: expected one skew_deg, found {len(values)}")
            found[corner]["samples" if sample else "nominal"].append(float(values[0]))

    # Every corner's nominal run must be there, or the plot would hide a missing corner.
    missing = [corner for corner in CORNERS if not found[corner]["nominal"]]
    if missing:
        raise SystemExit(f"no nominal fullscale run at {', '.join(missing)} in {', '.join(map(str, folders))}")
    return found


def main(output, folders, run_name):
    found = skews(folders)
    figure, axis = plt.subplots(figsize=(5.2, 3.4))
    for x, corner in enumerate(CORNERS):
        samples = found[corner]["samples"]
        spread = [x + 0.06 + 0.03 * (index % 3) for index in range(len(samples))]
        axis.plot(spread, samples, "o", color="tab:blue", alpha=0.7, markersize=4,
                  label="mismatch samples" if samples and not any(found[c]["samples"] for c in CORNERS[:x]) else None)
        axis.plot([x - 0.08] * len(found[corner]["nominal"]), found[corner]["nominal"], "s", color="tab:red",
                  markersize=5, label="nominal" if x == 0 else None)
        counts = f"{len(samples)} samples" if samples else "no samples"
        axis.annotate(counts, (x, -LIMIT_DEG + 0.4), ha="center", fontsize=7, color="grey")
    for limit in (-LIMIT_DEG, LIMIT_DEG):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylim(-LIMIT_DEG - 1, LIMIT_DEG + 1)
    axis.set_ylabel("Q lag minus 90 degrees (deg)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.suptitle("Quadrature skew, fullscale bench", fontsize=9)
    figure.text(0.01, 0.005, run_name, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+", help="folders of the fullscale bench's runs (tt, tt_sample_1, ...)")
    parser.add_argument("--run", default="", help="the run that made the folders, for the footer")
    arguments = parser.parse_args()
    main(arguments.output, arguments.folders, arguments.run)
