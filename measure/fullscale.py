"""Figures of the fullscale bench, from the two runs that its deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

from measure.waveform import (MeasurementError, crossings, phasor, read_wrdata, report, window_start,
                              wrap_degrees)

NAMES = ["i(vprobe_p)", "i(vprobe_n)", "v(lo_tx0)", "v(xdut.xarray.drain0)", "v(xdut.g_ip0)", "v(xdut.g_qp0)",
         "v(xdut.g_mid0)", "i(vsupply)", "i(vcentre)"]
PERIOD = 1e-9
WINDOW_AFTER = 3.2e-9
CYCLES = 2
LOAD_EVERY = 8
integrate = getattr(np, "trapezoid", None) or np.trapz


def handover_widths(time, phase_gate, mid_gate, start, stop, vdd):
    """Time from the phase gate rising through MID to falling back through it, for each pulse.

    Both gates are low while another line of the cell conducts, so crossings there are skipped.
    """
    rises = crossings(time, phase_gate - mid_gate, 0.0, rising=True)
    falls = crossings(time, phase_gate - mid_gate, 0.0, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if not len(later) or later[0] > stop:
            continue
        inside = (time >= rise) & (time <= later[0])
        if inside.any() and phase_gate[inside].max() > vdd / 2:
            widths.append(float(later[0] - rise))
    if not widths:
        raise MeasurementError("no whole phase pulse of unit 0 in the window")
    return widths


def run_figures(run, vdd, vct, period=PERIOD, after=WINDOW_AFTER):
    """Fundamental against lo_tx0, pulse width, drain excursion and energy over the window of one run."""
    time = run["time"]
    start = window_start(time, run["v(lo_tx0)"], vdd / 2, after)
    difference = run["i(vprobe_p)"] - run["i(vprobe_n)"]
    current = phasor(time, difference, start, period, CYCLES)
    reference = phasor(time, run["v(lo_tx0)"], start, period, CYCLES)
    if abs(reference) < 0.1 * vdd:
        raise MeasurementError("lo_tx0 has no fundamental in the window")
    stop = start + CYCLES * period
    inside = (time >= start) & (time <= stop)

    # DRAIN-CURRENT WIDTH
    # Unit 0's phase switch and MID share a source and have saturated drains, so its current
    # changes hands where their gates cross. The pin current also carries the output
    # capacitance's charge and cannot give the width.
    phase_gate = run["v(xdut.g_ip0)"]
    if phase_gate[inside].max() < vdd / 2:
        phase_gate = run["v(xdut.g_qp0)"]
    widths = handover_widths(time, phase_gate, run["v(xdut.g_mid0)"], start, stop, vdd)

    drain = run["v(xdut.xarray.drain0)"][inside]
    supply = -(run["i(vsupply)"] * vdd + run["i(vcentre)"] * vct)
    grid = np.linspace(start, stop, 4001)
    energy = integrate(np.interp(grid, time, supply), grid)
    return dict(current=current, phase=math.degrees(np.angle(current / reference)),
                width=float(np.mean(widths)), excursion=float(drain.max() - drain.min()), energy=energy)


def figures(folder, vdd, vct):
    i_only = run_figures(read_wrdata(Path(folder) / "fullscale_i.txt", NAMES), vdd, vct)
    q_only = run_figures(read_wrdata(Path(folder) / "fullscale_q.txt", NAMES), vdd, vct)

    # the Q-only window holds one load event, the I-only window none
    quiet_cycles = LOAD_EVERY - CYCLES
    energy = i_only["energy"] * quiet_cycles / CYCLES + q_only["energy"]
    return {
        "fund_i_ma": abs(i_only["current"]) * 1e3,
        "fund_q_ma": abs(q_only["current"]) * 1e3,
        "skew_deg": wrap_degrees(i_only["phase"] - q_only["phase"] - 90.0),
        "power_mw": energy / (LOAD_EVERY * PERIOD) * 1e3,
        "pulse_width_ps": i_only["width"] * 1e12,
        "drain_excursion_mv": max(i_only["excursion"], q_only["excursion"]) * 1e3,
    }


def main():
    return report("fullscale", figures)

if __name__ == "__main__":
    sys.exit(main())
