"""Runs benches/blocks/strobe_write.sp over the crossings, the clock duty and mismatch.

Every toggle of load reaches the pin at the latest arrival that select's SDC allows, 0.41 ns after
clk_fs (the deck's default), and at each corner twice more: 50 ps later than the SDC allows
(load_after_clk_fs=0.46n), and as clk_fs rises (load_after_clk_fs=0), the earliest a toggle
launched by clk_fs can come. A run passes when it writes all twelve latch states (bad_writes = 0),
opens no strobe outside its LO cycle (stray_strobes = 0) and arms both strobes ahead of lo_tx0 by
at least 50 ps, or by any lead for the runs 50 ps past the SDC's arrival (arm_lead_ps), as the
strobe_write rows of signoff/mondra.toml ask. The table goes to
stdout and build/strobe_sweep.csv.
"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/blocks/strobe_write.sp"
MARGIN_ARRIVAL = "0.46n"
ARM_LEAD_MIN_PS = {"default": 50, MARGIN_ARRIVAL: 0}

CORNERS = ["tt", "ss_cold", "ff_hot", "tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high",
           "ss_cold_high", "ss_hot", "ss_hot_high", "ff_cold_low", "ff_cold_high", "ff_hot_low"]
DUTY_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
DUTIES = [0.45, 0.47, 0.53, 0.55]
SEED_CORNERS = ["ss_cold", "ss_hot"]
SEEDS = range(1, 7)
FIGURES = ["ck_duty", "d1_ps", "load_offset_1", "arm_lead_ps", "strobe_q_width_ps", "strobe_i_width_ps",
           "strobe_q_peak", "strobe_i_peak", "stray_strobes", "bad_writes"]


def run(corner, overrides):
    """Figures of one run, or None where the run printed none of them."""
    args = [str(ROOT / "tools/blockrun"), str(DECK), corner] + [f"{k}={v}" for k, v in overrides.items()]
    log = subprocess.run(args, capture_output=True, text=True).stdout
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if found:
            figures[name] = float(found[-1])
    return figures if len(figures) == len(FIGURES) else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="runs at a time, one thread each")
    jobs = parser.parse_args().j

    cases = [(corner, {}) for corner in CORNERS]
    cases += [(corner, {"load_after_clk_fs": MARGIN_ARRIVAL}) for corner in CORNERS]
    cases += [(corner, {"load_after_clk_fs": "0"}) for corner in CORNERS]
    cases += [(corner, {"duty": duty}) for corner in DUTY_CORNERS for duty in DUTIES]
    cases += [(corner, {"seed": seed}) for corner in SEED_CORNERS for seed in SEEDS]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda case: run(*case), cases))

    failed = 0
    rows = []
    for index, (corner, overrides) in enumerate(cases):
        figures = results[index]
        case = " ".join(f"{k}={v}" for k, v in overrides.items()) or "default"
        if figures is None:
            failed += 1
            rows.append([corner, case] + ["no figure"] * len(FIGURES))
            continue
        failed += (figures["bad_writes"] != 0 or figures["stray_strobes"] != 0
                   or figures["arm_lead_ps"] < ARM_LEAD_MIN_PS.get(overrides.get("load_after_clk_fs"),
                                                                   ARM_LEAD_MIN_PS["default"]))
        rows.append([corner, case] + [f"{figures[name]:.4g}" for name in FIGURES])

    (ROOT / "build").mkdir(exist_ok=True)
    with open(ROOT / "build/strobe_sweep.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "case"] + FIGURES)
        writer.writerows(rows)
    print(" ".join(["corner", "case"] + FIGURES))
    for row in rows:
        print(" ".join(row))
    print(f"{len(rows)} runs, {failed} with a missed write, a stray strobe, a short lead or no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
