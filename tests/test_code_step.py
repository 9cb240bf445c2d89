import numpy as np
import pytest

from conftest import write_wrdata
from measure import code_step
from measure.waveform import MeasurementError

VDD = 1.2
DELAY = 0.2e-9
SLOTS = ("ph0", "ph90", "ph180", "ph270")

# gate owning each slot, written out by hand for both codes
TABLE = {
    0: {"a": ("g_ip", "g_qn", "g_in", "g_qp"), "b": ("g_in", "g_qp", "g_ip", "g_qn")},
    20: {"a": ("g_mid", "g_qn", "g_mid", "g_qp"), "b": ("g_in", "g_mid", "g_ip", "g_mid")},
}
STROBE_Q = (1.8e-9, 9.8e-9)  # falling edges
STROBE_I = (2.05e-9, 10.05e-9)


def square(time, intervals):
    values = np.zeros_like(time)
    for start, stop in intervals:
        values += np.clip((time - start) / 10e-12 + 0.5, 0, 1) * np.clip((stop - time) / 10e-12 + 0.5, 0, 1)
    return VDD * np.clip(values, 0, 1)


def run_file(path, table=TABLE, cut=None):
    time = np.linspace(0, 12.8e-9, 64001)
    cycles = [0.6e-9 + k * 1e-9 for k in range(12)]
    columns = {"time": time}
    columns["v(lo_tx0)"] = square(time, [(t, t + 0.25e-9) for t in cycles])
    columns["v(xdut.lo_ib)"] = VDD - square(time, [(t + DELAY + s * 0.5e-9, t + DELAY + s * 0.5e-9 + 0.25e-9)
                                                   for t in cycles for s in (0, 1)])
    columns["v(xdut.lo_qb)"] = VDD - square(time, [(t + DELAY + 0.25e-9 + s * 0.5e-9, t + DELAY + 0.5e-9 + s * 0.5e-9)
                                                   for t in cycles for s in (0, 1)])
    columns["v(xdut.strobe_q)"] = square(time, [(fall - 0.25e-9, fall) for fall in STROBE_Q])
    columns["v(xdut.strobe_i)"] = square(time, [(fall - 0.25e-9, fall) for fall in STROBE_I])
    for cell, codes in table.items():
        intervals = {gate: [] for gate in code_step.GATES}
        for t in cycles:
            for index, slot in enumerate(SLOTS):
                start = t + DELAY + 0.04e-9 + index * 0.25e-9
                switch = STROBE_I[1] if slot in ("ph0", "ph180") else STROBE_Q[1]
                gate = codes["a" if start < switch else "b"][index]
                stop = start + 0.25e-9
                if cut is not None and cut == (cell, round(t * 1e9, 1), slot):
                    stop = start + 0.15e-9
                intervals[gate].append((start, stop))
        for gate, spans in intervals.items():
            columns[f"v(xdut.{gate}{cell})"] = square(time, spans)
    write_wrdata(path, columns)
    return code_step.read_wrdata(path, code_step.names())


def test_clean_run(tmp_path):
    values = code_step.check(run_file(tmp_path / "code_step.txt"), VDD)
    assert values["bad_slots"] == 0
    assert values["odd_pulses"] == 0
    assert values["gate_width_ps"] == pytest.approx(250, abs=1)


def test_sign_that_never_swaps_is_caught(tmp_path):
    table = {0: {"a": TABLE[0]["a"], "b": ("g_in", "g_qn", "g_ip", "g_qp")}, 20: TABLE[20]}
    assert code_step.check(run_file(tmp_path / "code_step.txt", table), VDD)["bad_slots"] > 0


def test_late_bit_is_caught(tmp_path):
    table = {0: TABLE[0], 20: {"a": TABLE[20]["a"], "b": ("g_mid", "g_mid", "g_mid", "g_mid")}}
    assert code_step.check(run_file(tmp_path / "code_step.txt", table), VDD)["bad_slots"] > 0


def test_cut_pulse_is_caught(tmp_path):
    values = code_step.check(run_file(tmp_path / "code_step.txt", cut=(0, 9.6, "ph180")), VDD)
    assert values["odd_pulses"] == 1


def test_missing_strobe_fails(tmp_path):
    run = run_file(tmp_path / "code_step.txt")
    run["v(xdut.strobe_i)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasurementError):
        code_step.check(run, VDD)


def test_strobe_without_a_load_fails(tmp_path):
    run = run_file(tmp_path / "code_step.txt")
    time = run["time"]
    run["v(xdut.strobe_q)"] = run["v(xdut.strobe_q)"] + square(time, [(5.55e-9, 5.8e-9)])
    with pytest.raises(MeasurementError):
        code_step.check(run, VDD)
