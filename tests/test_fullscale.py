import numpy as np
import pytest

from conftest import PERIOD, pulse, write_wrdata
from measure import fullscale
from measure.waveform import MeasurementError

VDD = 1.2


def synthetic_run(path, i_start, q_start=None, delay=0.0, drain_step=0.02, extra_energy=0.0, amplitude=8e-3,
                  gate_width=PERIOD / 4):
    """A fullscale run: pulses of the pins, lo_tx0 at 0.6 ns, a steady supply and an optional extra charge."""
    time = np.linspace(0, 6e-9, 60001)
    start = (i_start if q_start is None else q_start) + delay
    supply = -10e-3 * np.ones_like(time)
    if extra_energy:
        # one extra burst of supply current inside the measured window
        supply -= extra_energy / VDD / 0.1e-9 * ((time > 4.0e-9) & (time < 4.1e-9))
    write_wrdata(path, {
        "time": time,
        "i(vprobe_p)": -amplitude * pulse(time, start, PERIOD / 4),
        "i(vprobe_n)": -amplitude * pulse(time, start + PERIOD / 2, PERIOD / 4),
        "v(lo_tx0)": VDD * pulse(time, 0.6e-9, PERIOD / 4),
        "v(xdut.xarray.drain0)": 0.55 + drain_step * pulse(time, start, 10e-12, edge=5e-12),
        "v(xdut.g_ip0)": VDD * pulse(time, start, gate_width, edge=30e-12),
        "v(xdut.g_qp0)": VDD * pulse(time, start, gate_width, edge=30e-12),
        "v(xdut.g_mid0)": VDD * (1 - pulse(time, start, gate_width, edge=30e-12)
                                 - pulse(time, start + PERIOD / 2, gate_width, edge=30e-12)),
        "i(vsupply)": supply,
        "i(vcentre)": -amplitude * np.ones_like(time),
    })


def figures(tmp_path, **q_options):
    synthetic_run(tmp_path / "fullscale_i.txt", 0.6e-9)
    options = dict(q_start=0.85e-9)
    options.update(q_options)
    synthetic_run(tmp_path / "fullscale_q.txt", 0.6e-9, **options)
    return fullscale.figures(tmp_path, VDD, VDD)


def test_ideal_fundamental_is_the_pin_difference(tmp_path):
    # (2 sqrt 2 / pi) 8 mA; the load current would read half of it
    assert figures(tmp_path)["fund_i_ma"] == pytest.approx(7.2025, rel=3e-3)


def test_skew_sign_follows_the_q_delay(tmp_path):
    assert figures(tmp_path)["skew_deg"] == pytest.approx(0, abs=0.05)
    assert figures(tmp_path, delay=10e-12)["skew_deg"] == pytest.approx(3.6, abs=0.05)
    assert figures(tmp_path, delay=-10e-12)["skew_deg"] == pytest.approx(-3.6, abs=0.05)


def test_q_on_the_wrong_edge_reads_as_skew(tmp_path):
    # Q lines cut by the falling edge of the I pulse plus its own width read 90 degrees late
    assert figures(tmp_path, q_start=1.1e-9)["skew_deg"] == pytest.approx(90, abs=0.1)


def test_pulse_width(tmp_path):
    assert figures(tmp_path)["pulse_width_ps"] == pytest.approx(250, abs=0.5)
    synthetic_run(tmp_path / "fullscale_i.txt", 0.6e-9, gate_width=230e-12)
    synthetic_run(tmp_path / "fullscale_q.txt", 0.6e-9, q_start=0.85e-9, gate_width=230e-12)
    assert fullscale.figures(tmp_path, VDD, VDD)["pulse_width_ps"] == pytest.approx(230, abs=0.5)


def test_power_counts_one_load_in_eight(tmp_path):
    quiet = figures(tmp_path)["power_mw"]
    assert quiet == pytest.approx(12 + 9.6, rel=1e-3)
    event = figures(tmp_path, extra_energy=8e-12)["power_mw"]
    # 8 pJ once in eight 1 ns cycles is 1 mW
    assert event - quiet == pytest.approx(1.0, rel=2e-2)


def test_drain_excursion_takes_the_worse_run_in_either_order(tmp_path):
    synthetic_run(tmp_path / "fullscale_i.txt", 0.6e-9, drain_step=0.03)
    synthetic_run(tmp_path / "fullscale_q.txt", 0.6e-9, q_start=0.85e-9, drain_step=0.01)
    first = fullscale.figures(tmp_path, VDD, VDD)["drain_excursion_mv"]
    synthetic_run(tmp_path / "fullscale_i.txt", 0.6e-9, drain_step=0.01)
    synthetic_run(tmp_path / "fullscale_q.txt", 0.6e-9, q_start=0.85e-9, drain_step=0.03)
    second = fullscale.figures(tmp_path, VDD, VDD)["drain_excursion_mv"]
    assert first == pytest.approx(30, abs=0.5)
    assert second == pytest.approx(30, abs=0.5)


def test_handover_width_skips_pulses_of_other_lines():
    time = np.linspace(0, 3e-9, 30001)
    phase = VDD * pulse(time, 0.6e-9, 240e-12)
    mid = VDD * (1 - pulse(time, 0.6e-9, 240e-12) - pulse(time, 1.1e-9, 240e-12))
    # small wiggles while both gates are low must not count as pulses
    mid = mid + 0.01 * np.sin(2 * np.pi * time / 20e-12)
    widths = fullscale.handover_widths(time, phase, mid, 0.5e-9, 2.6e-9, VDD)
    assert len(widths) == 2
    assert np.mean(widths) == pytest.approx(240e-12, abs=1e-12)


def test_missing_q_run_fails(tmp_path):
    synthetic_run(tmp_path / "fullscale_i.txt", 0.6e-9)
    with pytest.raises(MeasurementError):
        fullscale.figures(tmp_path, VDD, VDD)


def test_flat_reference_fails(tmp_path):
    synthetic_run(tmp_path / "fullscale_i.txt", 0.6e-9)
    synthetic_run(tmp_path / "fullscale_q.txt", 0.6e-9, q_start=0.85e-9)
    text = (tmp_path / "fullscale_i.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("v(lo_tx0)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.0"
    (tmp_path / "fullscale_i.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError):
        fullscale.figures(tmp_path, VDD, VDD)
