import math

import numpy as np
import pytest

from conftest import PERIOD, pulse, write_wrdata
from measure import cancel_tone, noise
from measure.waveform import MeasurementError

VDD = 1.2


def receiver_run(path, amplitude, phase_degrees):
    time = np.linspace(0, 6e-9, 60001)
    voltage = amplitude * np.cos(2 * math.pi * time / PERIOD + math.radians(phase_degrees))
    write_wrdata(path, {"time": time, "v(outp_fe)": 1.2 + voltage / 2, "v(outn_fe)": 1.2 - voltage / 2,
                        "v(lo_tx0)": VDD * pulse(time, 0.6e-9, PERIOD / 4)})


def test_receiver_phasor(tmp_path):
    receiver_run(tmp_path / "leakage.txt", 0.15, 30)
    result = cancel_tone.receiver_phasor(tmp_path, "leakage", VDD)
    assert abs(result) == pytest.approx(0.15, rel=1e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(30, abs=0.1)


def test_cancellation_in_db():
    assert cancel_tone.cancellation_db(0.15, 0.15e-3) == pytest.approx(60)
    assert cancel_tone.cancellation_db(-0.15j, 1.5e-3) == pytest.approx(40)
    with pytest.raises(MeasurementError):
        cancel_tone.cancellation_db(0.15, 0)


def test_deck_carries_signs_and_magnitudes():
    class Stub:
        def deck(self, title, body):
            return title + "\n" + body
    text = cancel_tone.deck(Stub(), "title", "cancelled", (-700, 35))
    assert ".param code_i=700 code_q=35 negative_i=1 negative_q=0" in text
    assert "wrdata cancelled.txt" in text
    assert text.count("tran ") == 1
    assert ".options method=gear reltol=1e-4" in text


class Bench:
    """Stands in for signoff's environment; its decks name the run and its codes."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = VDD

    def deck(self, title, body):
        return title + "\n" + body


def fake_ngspice(started, fail=None, dac=(3.0e-3, -2.9e-3j)):
    """A stand-in for ngspice.run: writes the receiver voltage of a linear DAC and a fixed leakage."""
    leakage = 0.1 * np.exp(1j * math.radians(40))
    i_full, q_full = dac

    def run(folder, name, text):
        started.append(name)
        if name == fail:
            raise MeasurementError(f"{name}: timestep too small")
        line = next(line for line in text.splitlines() if line.startswith(".param code_i="))
        values = dict(item.split("=") for item in line[len(".param "):].split())
        code_i = int(values["code_i"]) * (-1 if values["negative_i"] == "1" else 1)
        code_q = int(values["code_q"]) * (-1 if values["negative_q"] == "1" else 1)
        total = leakage + 50 * (code_i * i_full + code_q * q_full) / 1023
        receiver_run(folder / f"{name}.txt", abs(total), math.degrees(np.angle(total)))
        return ""
    return run


def test_calibration_runs_side_by_side(tmp_path, monkeypatch, capsys):
    started = []
    monkeypatch.setattr(cancel_tone.ngspice, "Environment", lambda: Bench(tmp_path))
    monkeypatch.setattr(cancel_tone.ngspice, "run", fake_ngspice(started))
    assert cancel_tone.main() == 0
    assert sorted(started[:4]) == ["both", "i_only", "leakage", "q_only"]
    assert started[4:] == ["first", "cancelled"]
    printed = capsys.readouterr().out
    # a linear DAC cancels to within the nearest code at the first pass
    assert float(printed.split("first_cancellation_db = ")[1].split()[0]) > 50


def test_failed_calibration_run_fails_the_bench(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(cancel_tone.ngspice, "Environment", lambda: Bench(tmp_path))
    monkeypatch.setattr(cancel_tone.ngspice, "run", fake_ngspice(started, fail="q_only"))
    assert cancel_tone.main() == 1
    assert "first" not in started


RAW = """Title: held
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\txdut.g_ip0\tvoltage
\t2\tout\tvoltage
\t3\tvsupply#branch\tcurrent
Values:
 0\t3.59e-09
\t1.1
\t0.5
\t-0.02
 1\t3.6e-09
\t1.2
\t0.6
\t-0.021
"""


def test_last_point_of_a_rawfile(tmp_path):
    (tmp_path / "held.raw").write_text(RAW)
    state = noise.read_last_point(tmp_path / "held.raw")
    assert state == {"time": 3.6e-9, "xdut.g_ip0": 1.2, "out": 0.6, "vsupply#branch": -0.021}


def test_cut_rawfile_fails(tmp_path):
    (tmp_path / "held.raw").write_text(RAW.rsplit("\t-0.021", 1)[0])
    with pytest.raises(MeasurementError):
        noise.read_last_point(tmp_path / "held.raw")


def test_garbled_rawfile_fails(tmp_path):
    (tmp_path / "held.raw").write_text("Title: nothing here\n")
    with pytest.raises(MeasurementError):
        noise.read_last_point(tmp_path / "held.raw")


def test_nodeset_keeps_nodes_only():
    state = {"time": 1e-9, "vsupply#branch": 1.0}
    state.update({f"xdut.n{k}": 0.5 for k in range(120)})
    text = noise.nodeset_lines(state)
    assert ".nodeset v(xdut.n7)=0.5" in text
    assert "branch" not in text and "time" not in text


def test_too_few_nodes_fail():
    with pytest.raises(MeasurementError):
        noise.nodeset_lines({"out": 0.1})


def test_printed_value_and_missing_value():
    log = "noise_in_pa = 21.5\nheld_pin_ma = 8.01\n"
    assert noise.printed(log, "noise_in_pa") == pytest.approx(21.5)
    with pytest.raises(MeasurementError):
        noise.printed(log, "lowest_ip")
