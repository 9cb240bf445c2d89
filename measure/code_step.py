"""Checks every LO slot of two cells while the words and signs change, from the code_step bench.

A slot is one quarter of the LO cycle. In each slot exactly one of a cell's five switch gates must
be high: the line that owns the slot if the cell's bit for that line is set, otherwise MID.
"""

import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, crossings, read_wrdata, report

CELLS = {0: {"a": (1, 1), "b": (1, 1)}, 20: {"a": (0, 1), "b": (1, 0)}}  # (bit_i, bit_q) in codes A and B
SIGNS = {"a": (1, -1), "b": (-1, 1)}
GATES = ("g_ip", "g_qp", "g_in", "g_qn", "g_mid")
WIDTH_TOLERANCE = 20e-12  # a cut or merged pulse against the median gate pulse


def names():
    columns = ["v(lo_tx0)", "v(xdut.lo_ib)", "v(xdut.lo_qb)", "v(xdut.strobe_i)", "v(xdut.strobe_q)"]
    for cell in CELLS:
        columns += [f"v(xdut.{gate}{cell})" for gate in GATES]
    return columns


def low_intervals(time, values, level):
    """(start, stop) of each whole interval in which values lie below level."""
    falls = crossings(time, values, level, rising=False)
    rises = crossings(time, values, level, rising=True)
    intervals = []
    for fall in falls:
        later = rises[rises > fall]
        if len(later):
            intervals.append((float(fall), float(later[0])))
    return intervals


def expected_gate(slot, bits, signs):
    """The gate that conducts in a slot (ph0, ph90, ph180 or ph270) for the cell's bits and signs."""
    bit_i, bit_q = bits
    sign_i, sign_q = signs
    if slot in ("ph0", "ph180"):
        if not bit_i:
            return "g_mid"
        return "g_ip" if (slot == "ph0") == (sign_i > 0) else "g_in"
    if not bit_q:
        return "g_mid"
    return "g_qp" if (slot == "ph90") == (sign_q > 0) else "g_qn"


def check(run, vdd):
    """Counts of slots with a wrong or missing gate, and of phase pulses that are cut or merged."""
    time = run["time"]
    edges = crossings(time, run["v(lo_tx0)"], vdd / 2, rising=True)
    strobe_i = crossings(time, run["v(xdut.strobe_i)"], vdd / 2, rising=False)
    strobe_q = crossings(time, run["v(xdut.strobe_q)"], vdd / 2, rising=False)
    # The load registers start from reset, so each of the two changes of load gives exactly one
    # strobe of each kind, the first for code A and the second for code B, and no cycle without
    # a change gives any.
    if len(strobe_i) != 2 or len(strobe_q) != 2 or len(edges) < 4:
        raise MeasurementError(f"expected two strobes of each kind, found {len(strobe_i)} and {len(strobe_q)}")

    slots = []
    for line in ("v(xdut.lo_ib)", "v(xdut.lo_qb)"):
        for start, stop in low_intervals(time, run[line], vdd / 2):
            centre = (start + stop) / 2
            before = edges[edges < centre]
            if not len(before):
                continue
            offset = centre - before[-1]
            # lines lag lo_tx0 by less than 375 ps, so ph0 and ph270 fall in the first half
            # of the cycle after an lo_tx0 edge, ph90 and ph180 in the second
            first_half = offset < 0.5e-9
            if line == "v(xdut.lo_ib)":
                slot = "ph0" if first_half else "ph180"
            else:
                slot = "ph270" if first_half else "ph90"
            # the new bits reach a line's gates after its own strobe closes
            closes = strobe_i if slot in ("ph0", "ph180") else strobe_q
            if centre < closes[0] + 50e-12:
                continue
            code = "a" if centre < closes[1] else "b"
            slots.append((centre, slot, code))
    if len(slots) < 20:
        raise MeasurementError(f"only {len(slots)} LO slots after the first load")

    bad = 0
    for cell, codes in CELLS.items():
        for centre, slot, code in slots:
            want = expected_gate(slot, codes[code], SIGNS[code])
            # sample past the two gate stages that follow the lines
            at = centre + 80e-12
            for gate in GATES:
                level = np.interp(at, time, run[f"v(xdut.{gate}{cell})"])
                if (gate == want) != (level > vdd / 2):
                    bad += 1
                    break

    widths = []
    first = min(strobe_i[0], strobe_q[0])
    for cell in CELLS:
        for gate in GATES[:4]:
            values = run[f"v(xdut.{gate}{cell})"]
            rises = crossings(time, values, vdd / 2, rising=True)
            falls = crossings(time, values, vdd / 2, rising=False)
            for rise in rises[rises > first]:
                later = falls[falls > rise]
                if len(later):
                    widths.append(float(later[0] - rise))
    if len(widths) < 10:
        raise MeasurementError(f"only {len(widths)} phase pulses after the first load")
    typical = float(np.median(widths))
    odd = sum(abs(width - typical) > WIDTH_TOLERANCE for width in widths)
    return {"bad_slots": bad, "odd_pulses": odd, "slots_checked": len(slots), "gate_width_ps": typical * 1e12}


def main():
    return report("code_step", lambda folder, vdd, vct: check(read_wrdata(Path(folder) / "code_step.txt", names()), vdd))

if __name__ == "__main__":
    sys.exit(main())
