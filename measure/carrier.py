"""Full-scale I-only fundamental at the 1.8 GHz carrier, from the carrier_1g8 bench."""

import os
import sys
from pathlib import Path

from measure.fullscale import NAMES
from measure.waveform import MeasurementError, phasor, read_wrdata

CARRIER = 1.8e9
START_PERIODS = 2.6


def figures(folder):
    """The fundamental over two whole periods from a fixed time, so a weak LO still gives a figure."""
    run = read_wrdata(Path(folder) / "carrier_i.txt", NAMES)
    period = 1 / CARRIER
    difference = run["i(vprobe_p)"] - run["i(vprobe_n)"]
    current = phasor(run["time"], difference, START_PERIODS * period, period, 2)
    return {"fund_i_ma": abs(current) * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except MeasurementError as error:
        print(f"carrier_1g8: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
