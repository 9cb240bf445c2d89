"""Figures of the cell_pulse bench: unit 0 switched by one cell driver on bench lines."""

import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, phasor, pulse_widths, read_wrdata, report, resample, window_start

NAMES = ["v(lo_ip)", "v(g_ip)", "v(g_mid)", "v(xarray.xcell0.drain)", "i(vprobe_p)", "i(vprobe_n)", "i(vprobe_ct)"]
PERIOD = 1e-9
WINDOW_AFTER = 1.1e-9
CYCLES = 2


def figures(folder, vdd, vct):
    run = read_wrdata(Path(folder) / "cell_pulse.txt", NAMES)
    time = run["time"]
    start = window_start(time, run["v(lo_ip)"], vdd / 2, WINDOW_AFTER)
    stop = start + CYCLES * PERIOD

    # The probes sit between vct and the pins, so a conducting switch draws positive current.
    # Every other cell sends its current to ct, and unit 0 is the step of i(outp) between the
    # middle of its pulse (the top eighth of the cycle) and the middle of the rest.
    plus, minus = run["i(vprobe_p)"], run["i(vprobe_n)"]
    _, total = resample(time, plus + minus + run["i(vprobe_ct)"], start, PERIOD, CYCLES)
    if np.mean(total) < 1e-3:
        raise MeasurementError(f"the array carries {np.mean(total) * 1e3:.2f} mA, so it is not biased")
    _, sampled = resample(time, plus, start, PERIOD, CYCLES)
    unit = float(np.percentile(sampled, 87.5) - np.percentile(sampled, 37.5))
    if unit < 50e-6:
        raise MeasurementError(f"unit 0 steps i(outp) by {unit * 1e6:.1f} uA, so it does not switch")
    widths = pulse_widths(time, plus, start, stop, unit / 2) + pulse_widths(time, minus, start, stop, unit / 2)

    # DRAIN
    # The dip below the mean is the handover where neither switch conducts and the tail
    # discharges its own drain.
    _, drain = resample(time, run["v(xarray.xcell0.drain)"], start, PERIOD, CYCLES)
    return {
        "unit_ua": unit * 1e6,
        "fund_ua": abs(phasor(time, plus - minus, start, PERIOD, CYCLES)) * 1e6,
        "width_ps": float(np.mean(widths)) * 1e12,
        "drain_dip_mv": float(np.mean(drain) - np.min(drain)) * 1e3,
        "drain_excursion_mv": float(np.max(drain) - np.min(drain)) * 1e3,
    }


def main():
    return report("cell_pulse", figures)

if __name__ == "__main__":
    sys.exit(main())
