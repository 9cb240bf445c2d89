"""Parallel output resistance and capacitance of the differential port, from the rout bench."""

import math
import sys
from pathlib import Path

from measure.waveform import MeasurementError, phasor, read_wrdata, report, window_start

NAMES = ["i(vprobe_p)", "i(vprobe_n)", "v(outp)", "v(outn)", "v(lo_tx0)"]
PERIOD = 1e-9
BEFORE_STEP = 3.2e-9
AFTER_STEP = 5.4e-9


def port_admittance(current_1, voltage_1, current_2, voltage_2):
    """Y = -dI/dV between two loads, with I the port current out of the core."""
    change = voltage_2 - voltage_1
    if abs(change) < 1e-6:
        raise MeasurementError("the port voltage did not change with the load")
    return -(current_2 - current_1) / change


def parallel_rc(admittance, frequency):
    """Parallel resistance (ohm) and capacitance (F) of an admittance."""
    if admittance.real <= 0:
        raise MeasurementError(f"the port conductance is not positive ({admittance.real:.4g} S)")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def figures(folder, vdd):
    run = read_wrdata(Path(folder) / "rout.txt", NAMES)
    time = run["time"]
    current = (run["i(vprobe_p)"] - run["i(vprobe_n)"]) / 2
    voltage = run["v(outp)"] - run["v(outn)"]
    phasors = []
    for after in (BEFORE_STEP, AFTER_STEP):
        start = window_start(time, run["v(lo_tx0)"], vdd / 2, after)
        phasors.append((phasor(time, current, start, PERIOD, 1), phasor(time, voltage, start, PERIOD, 1)))
    admittance = port_admittance(phasors[0][0], phasors[0][1], phasors[1][0], phasors[1][1])
    resistance, capacitance = parallel_rc(admittance, 1 / PERIOD)
    return {"rout_ohm": resistance, "cout_ff": capacitance * 1e15}


def main():
    return report("rout", lambda folder, vdd, vct: figures(folder, vdd))

if __name__ == "__main__":
    sys.exit(main())
