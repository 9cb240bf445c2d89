"""Full-scale I-only fundamental at the 1.8 GHz carrier, from the carrier_1g8 bench."""

import os
import sys
from pathlib import Path

from measure.fullscale import NAMES, run_figures
from measure.waveform import MeasurementError, read_wrdata

CARRIER = 1.8e9


def figures(folder, vdd, vct):
    run = read_wrdata(Path(folder) / "carrier_i.txt", NAMES)
    period = 1 / CARRIER
    values = run_figures(run, vdd, vct, period=period, after=2.4 * period)
    return {"fund_i_ma": abs(values["current"]) * 1e3, "pulse_width_ps": values["width"] * 1e12}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vct = float(os.environ.get("SIGNOFF_VCT", str(vdd)))
    try:
        values = figures(folder, vdd, vct)
    except MeasurementError as error:
        print(f"carrier_1g8: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
