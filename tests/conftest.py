import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

PERIOD = 1e-9


def pulse(time, start, width, period=PERIOD, edge=20e-12):
    """A train of unit trapezoid pulses of the given width at half height, from start, every period."""
    phase = np.mod(time - start, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((width + edge / 2 - phase) / edge, 0, 1)
    return np.minimum(rise, fall) * (phase < width + edge) + (phase > period - edge / 2) * np.clip(
        (phase - period + edge / 2) / edge, 0, 1)


def write_wrdata(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def edited_case(case, tmp_path, change):
    """A copy of the netlist CASE in tmp_path, its lines passed through CHANGE."""
    lines = Path(case).read_text().splitlines()
    path = tmp_path / Path(case).name
    path.write_text("\n".join(change(lines)) + "\n")
    return path
