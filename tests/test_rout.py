import math

import numpy as np
import pytest

from conftest import PERIOD, pulse, write_wrdata
from measure import rout
from measure.waveform import MeasurementError

VDD = 1.2


def port_run(path, conductance, capacitance, source=3.6e-3):
    """A Norton port: source current in parallel with G and C, loaded by 50 then 100 ohm."""
    time = np.linspace(0, 7e-9, 70001)
    omega = 2 * math.pi / PERIOD
    admittance = conductance + 1j * omega * capacitance
    columns = {"time": time}
    current = np.zeros_like(time)
    voltage = np.zeros_like(time)
    for load, inside in ((50, time < 5.0e-9), (100, time >= 5.0e-9)):
        # out-of-core current I = -Y V, and the load takes -I: V = I_s / (1/R + Y)
        port_voltage = source / (1 / load + admittance)
        port_current = source - admittance * port_voltage
        wave = np.exp(1j * omega * time)
        voltage[inside] = np.real(port_voltage * wave)[inside]
        current[inside] = np.real(port_current * wave)[inside]
    columns["i(vprobe_p)"] = current
    columns["i(vprobe_n)"] = -current
    columns["v(outp)"] = 1.2 + voltage / 2
    columns["v(outn)"] = 1.2 - voltage / 2
    columns["v(lo_tx0)"] = VDD * pulse(time, 0.6e-9, PERIOD / 4)
    write_wrdata(path, columns)


def test_known_port(tmp_path):
    port_run(tmp_path / "rout.txt", 1 / 1500, 120e-15)
    values = rout.figures(tmp_path, VDD)
    assert values["rout_ohm"] == pytest.approx(1500, rel=1e-2)
    assert values["cout_ff"] == pytest.approx(120, rel=2e-2)


def test_other_port_in_the_other_order(tmp_path):
    port_run(tmp_path / "rout.txt", 1 / 800, 300e-15)
    values = rout.figures(tmp_path, VDD)
    assert values["rout_ohm"] == pytest.approx(800, rel=1e-2)
    assert values["cout_ff"] == pytest.approx(300, rel=2e-2)


def test_admittance_sign():
    # a plain 1 kohm across the port: I out of the core is -V/R
    assert rout.port_admittance(0, 0, -1e-3, 1.0) == pytest.approx(1e-3)


def test_negative_conductance_fails():
    with pytest.raises(MeasurementError):
        rout.parallel_rc(complex(-1e-3, 1e-4), 1e9)


def test_unchanged_voltage_fails():
    with pytest.raises(MeasurementError):
        rout.port_admittance(1e-3, 0.1, 1e-3, 0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        rout.figures(tmp_path, VDD)
