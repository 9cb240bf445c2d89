import math

import numpy as np
import pytest

from conftest import PERIOD, pulse, write_wrdata
from measure.waveform import MeasurementError, crossings, phasor, pulse_widths, read_wrdata, wrap_degrees


def test_phasor_of_a_cosine():
    time = np.linspace(0, 5e-9, 20001)
    values = 3e-3 * np.cos(2 * math.pi * time / PERIOD + math.radians(40))
    result = phasor(time, values, 1.3e-9, PERIOD, 2)
    assert abs(result) == pytest.approx(3e-3, rel=1e-4)
    assert math.degrees(np.angle(result)) == pytest.approx(40, abs=0.05)


def test_phasor_of_a_quarter_pulse_train():
    time = np.linspace(0, 5e-9, 50001)
    values = pulse(time, 0.2e-9, PERIOD / 4)
    # fundamental of a 25% pulse: (2/pi) sin(pi/4)
    assert abs(phasor(time, values, 1e-9, PERIOD, 2)) == pytest.approx(2 / math.pi * math.sin(math.pi / 4), rel=2e-3)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0, 2e-9, 1001)
    with pytest.raises(MeasurementError):
        phasor(time, np.sin(time), 1.5e-9, PERIOD, 2)


def test_crossings_in_each_direction():
    time = np.linspace(0, 3e-9, 30001)
    values = pulse(time, 0.5e-9, 0.25e-9)
    rises = crossings(time, values, 0.5, rising=True)
    falls = crossings(time, values, 0.5, rising=False)
    assert rises[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.75e-9, abs=1e-13)


def test_pulse_width():
    time = np.linspace(0, 4e-9, 40001)
    values = pulse(time, 0.3e-9, 0.26e-9)
    assert np.mean(pulse_widths(time, values, 1e-9, 3e-9, 0.5)) == pytest.approx(0.26e-9, abs=1e-13)


def test_wrap_degrees():
    assert wrap_degrees(190) == pytest.approx(-170)
    assert wrap_degrees(-190) == pytest.approx(170)
    assert wrap_degrees(180) == pytest.approx(180)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["v(a)"])


def test_read_garbled_file(tmp_path):
    path = tmp_path / "bad.txt"
    write_wrdata(path, {"time": np.linspace(0, 1e-9, 20), "v(a)": np.zeros(20)})
    text = path.read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(a)"])


def test_read_missing_column(tmp_path):
    path = tmp_path / "short.txt"
    write_wrdata(path, {"time": np.linspace(0, 1e-9, 20), "v(a)": np.zeros(20)})
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(b)"])


def test_read_truncated_row(tmp_path):
    path = tmp_path / "cut.txt"
    write_wrdata(path, {"time": np.linspace(0, 1e-9, 20), "v(a)": np.zeros(20)})
    path.write_text(path.read_text().rstrip("\n").rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(a)"])
