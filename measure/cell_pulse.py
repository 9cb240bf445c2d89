"""Figures of the cell_pulse bench: unit 0 switched by one cell driver on bench lines."""

import sys
from pathlib import Path

import numpy as np

from measure.waveform import (MeasurementError, crossings, phasor, pulse_widths, read_wrdata, report, resample,
                              window_start)

NAMES = ["v(lo_ip)", "v(g_ip)", "v(g_in)", "v(g_mid)", "v(xarray.drain0)", "i(vprobe_p)", "i(vprobe_n)", "i(vprobe_ct)"]
PERIOD = 1e-9
WINDOW_AFTER = 1.1e-9
CYCLES = 2
RELEASE = (-50e-12, 150e-12)  # around each fall of a phase gate, where MID takes the current back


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
    # The release dip is the fall of the drain below its mean just after a phase gate falls.
    # It stays small while MID turns on before the phase switch turns off, and grows when MID
    # is late and the tail discharges its own drain.
    drain = run["v(xarray.drain0)"]
    _, sampled_drain = resample(time, drain, start, PERIOD, CYCLES)
    mean = float(np.mean(sampled_drain))
    releases = []
    for gate in ("v(g_ip)", "v(g_in)"):
        falls = crossings(time, run[gate], vdd / 2, rising=False)
        for fall in falls[(falls >= start) & (falls < stop)]:
            near = (time >= fall + RELEASE[0]) & (time <= fall + RELEASE[1])
            releases.append(mean - float(np.min(drain[near])))
    if len(releases) < CYCLES:
        raise MeasurementError(f"only {len(releases)} phase pulses of unit 0 end in the window")
    return {
        "unit_ua": unit * 1e6,
        "fund_ua": abs(phasor(time, plus - minus, start, PERIOD, CYCLES)) * 1e6,
        "width_ps": float(np.mean(widths)) * 1e12,
        "release_dip_mv": max(releases) * 1e3,
        "drain_dip_mv": (mean - float(np.min(sampled_drain))) * 1e3,
        "drain_excursion_mv": float(np.max(sampled_drain) - np.min(sampled_drain)) * 1e3,
    }


def main():
    return report("cell_pulse", figures)

if __name__ == "__main__":
    sys.exit(main())
