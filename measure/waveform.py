"""Waveform files written by the benches, and the basic measurements on them."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that is missing, garbled or too short for the measurement asked of it."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with 'time' and each of names, as float arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path} is empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric") from None
    if len(rows) < 10:
        raise MeasurementError(f"{path} has only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    result = {"time": time}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasurementError(f"{path} has no column {name}")
        result[name] = columns[key]
    return result


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def resample(time, values, start, period, cycles, points=1000):
    """Values on a uniform grid of points per period over whole periods from start."""
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    grid = start + np.arange(cycles * points) * (period / points)
    return grid, np.interp(grid, time, values)


def phasor(time, values, start, period, cycles=2, points=1000):
    """Fundamental of values over whole periods: amplitude times exp(j phase), for A cos(wt + phase)."""
    grid, sampled = resample(time, values, start, period, cycles, points)
    omega = 2 * math.pi / period
    return 2 * np.mean(sampled * np.exp(-1j * omega * grid))


def window_start(time, reference, level, after):
    """First rising crossing of the reference after the given time: the start of a window."""
    edges = crossings(time, reference, level, rising=True)
    edges = edges[edges >= after]
    if len(edges) == 0:
        raise MeasurementError(f"the reference has no rising edge after {after:.4g} s")
    return float(edges[0])


def pulse_widths(time, values, start, stop, level):
    """Widths of the pulses of values that lie wholly between start and stop, at the given level."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later) and later[0] <= stop:
            widths.append(float(later[0] - rise))
    if not widths:
        raise MeasurementError("no whole pulse in the window")
    return widths


def wrap_degrees(angle):
    """An angle in degrees folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0:
        folded += 360.0
    return folded - 180.0


def report(bench, compute):
    """Runs compute(folder, vdd, vct) on the bench's run folder and prints its figures for signoff.

    Returns the exit status: a measurement that cannot be made gives no figure and fails.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vct = float(os.environ.get("SIGNOFF_VCT", str(vdd)))
    try:
        values = compute(folder, vdd, vct)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
