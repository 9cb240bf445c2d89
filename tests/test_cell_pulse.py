import numpy as np
import pytest

from conftest import PERIOD, pulse, write_wrdata
from measure import cell_pulse
from measure.waveform import MeasurementError

VDD = 1.2
UNIT = 250e-6


def synthetic_run(path, width=PERIOD / 4, dip=0.05, unit=UNIT, columns=None):
    """Unit 0 on outp in ph0 and outn in ph180, MID otherwise, with a drain that dips at each handover."""
    time = np.linspace(0, 3.4e-9, 34001)
    plus = unit * pulse(time, 0.25e-9, width)
    minus = unit * pulse(time, 0.75e-9, width)
    handovers = sum(pulse(time, start, 10e-12, period=PERIOD / 2, edge=5e-12) for start in (0.25e-9, 0.25e-9 + width))
    others = 7.75e-3
    data = {
        "time": time,
        "v(lo_ip)": VDD * pulse(time, 0.25e-9, PERIOD / 4),
        "v(g_ip)": VDD * pulse(time, 0.25e-9, PERIOD / 4),
        "v(g_mid)": VDD * (1 - pulse(time, 0.25e-9, PERIOD / 4) - pulse(time, 0.75e-9, PERIOD / 4)),
        "v(xarray.xcell0.drain)": 0.5 - dip * handovers,
        "i(vprobe_p)": plus,
        "i(vprobe_n)": minus,
        "i(vprobe_ct)": others + unit - plus - minus,
    }
    if columns:
        data.update(columns)
    write_wrdata(path / "cell_pulse.txt", data)
    return cell_pulse.figures(path, VDD, VDD)


def test_ideal_unit_gives_its_fundamental_and_width(tmp_path):
    values = synthetic_run(tmp_path)
    # (2 sqrt 2 / pi) of the unit current for two 25% pulses of opposite sign
    assert values["fund_ua"] == pytest.approx(225.08, rel=3e-3)
    assert values["width_ps"] == pytest.approx(250, abs=0.5)
    assert values["unit_ua"] == pytest.approx(250, rel=1e-3)


def test_narrow_pulses_lower_the_fundamental(tmp_path):
    values = synthetic_run(tmp_path, width=200e-12)
    assert values["width_ps"] == pytest.approx(200, abs=0.5)
    assert values["fund_ua"] == pytest.approx(225.08 * np.sin(np.pi / 5) / np.sin(np.pi / 4), rel=5e-3)


def test_drain_dip_is_measured_below_the_mean(tmp_path):
    small = synthetic_run(tmp_path, dip=0.02)["drain_dip_mv"]
    large = synthetic_run(tmp_path, dip=0.2)["drain_dip_mv"]
    assert small == pytest.approx(20, rel=0.05)
    assert large == pytest.approx(200, rel=0.05)
    assert synthetic_run(tmp_path, dip=0.2)["drain_excursion_mv"] == pytest.approx(200, rel=1e-3)


def test_unbiased_array_fails(tmp_path):
    with pytest.raises(MeasurementError):
        synthetic_run(tmp_path, columns={"i(vprobe_ct)": np.zeros(34001)})


def test_unit_that_does_not_switch_fails(tmp_path):
    with pytest.raises(MeasurementError):
        synthetic_run(tmp_path, unit=-UNIT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cell_pulse.figures(tmp_path, VDD, VDD)


def test_garbled_file_fails(tmp_path):
    synthetic_run(tmp_path)
    text = (tmp_path / "cell_pulse.txt").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "cell_pulse.txt").write_text("\n".join(text))
    with pytest.raises(MeasurementError):
        cell_pulse.figures(tmp_path, VDD, VDD)
