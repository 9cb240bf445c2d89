"""Full-scale I-only fundamental at the 1.8 GHz carrier, from the carrier_1g8 bench."""

import sys
from pathlib import Path

from measure.fullscale import NAMES
from measure.waveform import phasor, read_wrdata, report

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
    return report("carrier_1g8", lambda folder, vdd, vct: figures(folder))

if __name__ == "__main__":
    sys.exit(main())
