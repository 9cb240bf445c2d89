import numpy as np
import pytest

from conftest import PERIOD, pulse, write_wrdata
from measure import cell_pulse
from measure.waveform import MeasurementError

VDD = 1.2
UNIT = 250e-6
POINTS = 34001


def synthetic_run(path, width=PERIOD / 4, dip_on=0.05, dip_off=0.05, unit=UNIT, columns=None):
    """Unit 0 on outp in ph0 and outn in ph180, MID otherwise, with a drain that dips after each edge of a pulse."""
    time = np.linspace(0, 3.4e-9, POINTS)
    plus = unit * pulse(time, 0.25e-9, width)
    minus = unit * pulse(time, 0.75e-9, width)
    # each dip is 10 ps wide and lies 20 ps after the gate edge that causes it
    on = pulse(time, 0.27e-9, 10e-12, period=PERIOD / 2, edge=5e-12)
    off = pulse(time, 0.27e-9 + width, 10e-12, period=PERIOD / 2, edge=5e-12)
    others = 7.75e-3
    data = {
        "time": time,
        "v(lo_ip)": VDD * pulse(time, 0.25e-9, PERIOD / 4),
        "v(g_ip)": VDD * pulse(time, 0.25e-9, width),
        "v(g_in)": VDD * pulse(time, 0.75e-9, width),
        "v(g_mid)": VDD * (1 - pulse(time, 0.25e-9, width) - pulse(time, 0.75e-9, width)),
        "v(xarray.drain0)": 0.5 - dip_on * on - dip_off * off,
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


def test_release_dip_takes_only_the_end_of_each_pulse(tmp_path):
    late = synthetic_run(tmp_path, dip_on=0.02, dip_off=0.2)
    early = synthetic_run(tmp_path, dip_on=0.2, dip_off=0.02)
    # the mean sits a few mV under the rest level, since the dips fill 4% of the time
    assert late["release_dip_mv"] == pytest.approx(200, rel=0.05)
    assert early["release_dip_mv"] == pytest.approx(20, rel=0.5)
    assert early["drain_dip_mv"] == pytest.approx(200, rel=0.05)
    assert late["drain_excursion_mv"] == pytest.approx(200, rel=1e-3)


def test_unbiased_array_fails(tmp_path):
    with pytest.raises(MeasurementError):
        synthetic_run(tmp_path, columns={"i(vprobe_ct)": np.zeros(POINTS)})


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
