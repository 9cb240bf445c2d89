import cmath
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from measure import model, model_params
from measure.predistortion import ModelConstellation, cell_bits
from measure.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"

def written(tmp_path, parameters, name="case.params"):
    path = tmp_path / name
    model_params.write(path, parameters)
    return path


# PARAMETER FILE

def test_ideal_file_reads_back():
    parameters = model_params.read(IDEAL)
    assert parameters.weights[:31] == [32.0] * 31
    assert parameters.weights[31:] == [16.0, 8.0, 4.0, 2.0, 1.0]
    assert parameters.gain("i", 20) == pytest.approx(-7.2025, abs=1e-4)
    assert parameters.gain("q", 5) == pytest.approx(7.2025j, abs=1e-4)
    assert (parameters.update_q, parameters.update_i) == (400.0, 650.0)


def test_written_file_reads_back(tmp_path):
    parameters = model_params.ideal()
    parameters.negative_q = 0.99 * cmath.exp(0.01j)
    parameters.summation_opposite = 0.013 - 0.004j
    again = model_params.read(written(tmp_path, parameters))
    assert again.negative_q == pytest.approx(parameters.negative_q)
    assert again.summation_opposite == pytest.approx(parameters.summation_opposite)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gain_q 18 0 7.202531", "gain_q 18 0 7.2o2"),
    lambda text: text.replace("weight 7 32", "weight 7 32 1"),
    lambda text: text.rsplit("update_q", 1)[0],
    lambda text: text.replace("format mondra_model 1", "format mondra_model 2"),
])
def test_garbled_file_fails_in_python(tmp_path, change):
    path = tmp_path / "garbled.params"
    path.write_text(change(IDEAL.read_text()))
    with pytest.raises(MeasurementError):
        model_params.read(path)


def test_missing_file_fails_in_python(tmp_path):
    with pytest.raises(MeasurementError):
        model_params.read(tmp_path / "none.params")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gain_q 18 0 7.202531", "gain_q 18 0 7.2o2"),
    lambda text: text.rsplit("update_q", 1)[0],
    lambda text: text.replace("port_admittance 40 0", "port_admittance 40"),
])
def test_garbled_file_stops_the_model(tmp_path, change):
    path = tmp_path / "garbled.params"
    path.write_text(change(IDEAL.read_text()))
    with pytest.raises(MeasurementError, match="stopped"):
        model.run_model(tmp_path, path, "garbled", [(1023, 0)], grid_ps=1000.0)


def test_missing_file_stops_the_model(tmp_path):
    with pytest.raises(MeasurementError, match="stopped"):
        model.run_model(tmp_path, tmp_path / "none.params", "missing", [(1023, 0)], grid_ps=1000.0)


# MODEL

def test_model_follows_its_equations(tmp_path):
    parameters = model_params.ideal()
    parameters.summation_opposite = 0.02 + 0.01j
    parameters.negative_q = cmath.exp(0.02j)
    parameters.admittance_lsb = 0.01 + 0.002j
    path = written(tmp_path, parameters)
    codes = [(1023, 0), (600, -400), (-17, 300)]
    time, port, _, current = model.run_model(tmp_path, path, "codes", codes, grid_ps=500.0)
    twin = ModelConstellation(parameters)
    for index, code in enumerate(codes):
        at = np.argmin(np.abs(time - (model.FIRST_LOAD_PS + (index + 1) * model.SAMPLE_PS - 500)))
        expected = twin.output(*code)
        assert current[at] == pytest.approx(expected, rel=1e-7)
        bits = 0.5 * sum(np.array(parameters.weights)[cell_bits(abs(value))].sum() for value in code)
        assert port[at] == pytest.approx(expected / (parameters.admittance + bits * parameters.admittance_lsb), rel=1e-7)


def test_rails_update_at_their_own_times(tmp_path):
    path = written(tmp_path, model_params.ideal(update_q=300.0, update_i=700.0))
    time, _, _, current = model.run_model(tmp_path, path, "steps", [(0, 0), (1023, 1023)], grid_ps=10.0)
    toggle = model.FIRST_LOAD_PS + model.SAMPLE_PS
    moved_q = time[np.nonzero(np.abs(current.imag) > 1)[0][0]] - toggle
    moved_i = time[np.nonzero(np.abs(current.real) > 1)[0][0]] - toggle
    assert moved_q == pytest.approx(300.0, abs=10.0)
    assert moved_i == pytest.approx(700.0, abs=10.0)


# DR-16: THE PORT SCALES LEAKAGE AND REPLICA ALIKE

def test_port_admittance_leaves_the_null_in_place(tmp_path):
    parameters = model_params.ideal()
    # 2% more admittance at full scale than with every cell idle
    parameters.admittance_lsb = 0.02 * parameters.admittance / 1023
    path = written(tmp_path, parameters)
    twin = ModelConstellation(parameters)
    code = (700, -310)
    leakage = -twin.output(*code)
    assert tuple(int(value) for value in np.ravel(twin.nearest(-leakage))) == code
    time, port, leak, current = model.run_model(tmp_path, path, "null", [code], [(0.0, leakage)], grid_ps=1000.0)
    assert current[-1] == pytest.approx(-leakage, rel=1e-7)
    assert abs(port[-1]) < 1e-9 * abs(leak[-1])
    # the leakage alone sees the idle port, the null a port 2% heavier
    assert abs(leak[-1]) == pytest.approx(abs(leakage) / 40.0)


# DR-18: A SUMMATION TERM FOR EACH PAIR OF SIGNS

def test_one_summation_term_misses_opposite_signs():
    parameters = model_params.ideal()
    parameters.summation_equal = 0.013
    parameters.summation_opposite = -0.02 + 0.01j
    both = ModelConstellation(parameters)
    target = both.output(600, -400)
    assert tuple(int(value) for value in np.ravel(both.nearest(target))) == (600, -400)
    one = ModelConstellation(dataclasses.replace(parameters, summation_opposite=parameters.summation_equal))
    found = tuple(int(value) for value in np.ravel(one.nearest(target)))
    assert found != (600, -400)
    lsb = abs(both.output(1023, 0)) / 1023
    assert abs(both.output(*found) - target) > 2 * lsb


def test_search_agrees_with_an_exhaustive_one():
    parameters = model_params.ideal()
    parameters.summation_equal = 0.01 + 0.004j
    parameters.summation_opposite = -0.012
    parameters.gain_i = [-7.0 * cmath.exp(0.015j * k) for k in range(3)]
    parameters.negative_i = 1.01 * cmath.exp(-0.01j)
    twin = ModelConstellation(parameters)
    rng = np.random.default_rng(5)
    targets = 6.5 * np.exp(2j * np.pi * rng.random(3)) * rng.random(3)
    found_i, found_q = twin.nearest(targets)
    codes = np.arange(-1023, 1024)
    grid_i, grid_q = np.meshgrid(codes, codes, indexing="ij")
    for target, code_i, code_q in zip(targets, found_i, found_q):
        error = np.abs(twin.output(grid_i, grid_q) - target)
        assert abs(twin.output(code_i, code_q) - target) == pytest.approx(error.min(), abs=1e-12)


# DR-19: EACH RAIL AT ITS OWN UPDATE TIME

def test_late_i_rail_needs_its_own_advance(tmp_path):
    parameters = model_params.ideal(update_q=400.0, update_i=650.0)
    path = written(tmp_path, parameters)
    own, _, _ = model.wideband_cancellation(tmp_path, path, parameters)
    # one advance for both rails, midway between their update times
    common, _, _ = model.wideband_cancellation(tmp_path, path, parameters, assumed_updates=(525.0, 525.0))
    # the I rail taken at the Q rail's time, 250 ps early
    misplaced, _, _ = model.wideband_cancellation(tmp_path, path, parameters, assumed_updates=(400.0, 400.0))
    assert own == pytest.approx(66, abs=4)
    assert common == pytest.approx(46, abs=2)
    assert misplaced == pytest.approx(41, abs=2)


# CANCELLATION FIGURE

def test_known_tone_gives_its_cancellation():
    time = np.arange(125000) * model.GRID_PS * 1e-12
    leak = 2e-3 * np.exp(1j * (2 * np.pi * 3e6 * time + 0.7))
    residual = (2e-5 * np.exp(1j * (2 * np.pi * 3e6 * time - 1.2)) + 1e-4 * np.exp(1j * (2 * np.pi * -7e6 * time))
                + 5e-3 * np.exp(2j * np.pi * 40e6 * time))
    expected = 10 * math.log10(4e-6 / (4e-10 + 1e-8))
    assert model.cancellation_db(residual, leak) == pytest.approx(expected, abs=0.1)


def test_model_path_reads_a_known_tone(tmp_path):
    path = written(tmp_path, model_params.ideal())
    tone = 1.5 * cmath.exp(0.4j)
    time, port, leak, _ = model.run_model(tmp_path, path, "tone", [(0, 0)] * 2, [(5e6, tone)],
                                          record_from_ps=model.FIRST_LOAD_PS)
    points = 1250
    assert leak[0] == pytest.approx(tone * cmath.exp(2j * math.pi * 5e6 * time[0] * 1e-12) / 40.0, rel=1e-6)
    assert model.cancellation_db(port[:points], leak[:points]) == pytest.approx(0.0, abs=0.01)


# BLOCK RUN MEASUREMENTS

def test_pulse_shape_and_phasor():
    time = np.linspace(0, 3e-9, 30001)
    values = 1.2 * ((time % 1e-9 > 0.30e-9) & (time % 1e-9 < 0.55e-9))
    centre, width = model.pulse_shape(time, values, 0.6, 1.0e-9)
    assert centre == pytest.approx(1.425e-9, abs=2e-13)
    assert width == pytest.approx(0.25e-9, abs=2e-13)
    # a quarter period later is 90 degrees of lag
    lag = model.pulse_phasor(centre + 0.25e-9, width) / model.pulse_phasor(centre, width)
    assert math.degrees(cmath.phase(lag)) == pytest.approx(-90.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        model.pulse_shape(time, values, 0.6, 2.9e-9)


def test_update_times_from_gate_pulses():
    from conftest import pulse
    time = np.linspace(0, 4.3e-9, 43001)
    step = model.lines_loads()[model.UPDATE_LOAD]
    load = 1.2 * ((time > step) & (time < step + 1e-9))
    # the strobes of the sign-flip load open at 3.0 ns (Q) and 3.25 ns (I)
    earlier = [0.1e-9] * (model.UPDATE_LOAD - 1)
    strobes = {"q": (np.array(earlier + [0.5e-9, 3.0e-9]), np.array(earlier + [0.75e-9, 3.25e-9])),
               "i": (np.array(earlier + [0.75e-9, 3.25e-9]), np.array(earlier + [1.0e-9, 3.5e-9]))}
    before, after = time < 3.1e-9, time >= 3.1e-9
    # Q pulses in ph90 and ph270, swapped by a sign change at the strobe
    qp = 1.2 * (before * pulse(time, 0.25e-9, 0.25e-9) + after * pulse(time, 0.75e-9, 0.25e-9))
    qn = 1.2 * (before * pulse(time, 0.75e-9, 0.25e-9) + after * pulse(time, 0.25e-9, 0.25e-9))
    run = {"time": time, "v(load_lines)": load, "v(g_qp0)": qp, "v(g_qn0)": qn,
           "v(g_ip0)": 1.2 * pulse(time, 0.0, 0.25e-9), "v(g_in0)": 1.2 * pulse(time, 0.5e-9, 0.25e-9)}
    times = model.update_times(run, 1.2, strobes)
    # last old Q pulse centred at 2.875 ns, first new at 3.375 ns
    assert times["q"] == pytest.approx((3.125e-9 - step) * 1e12, abs=2)
    # last old I pulse centred at 3.125 ns, first new at 3.625 ns
    assert times["i"] == pytest.approx((3.375e-9 - step) * 1e12, abs=2)


def test_recorded_period_keeps_the_spacing_of_the_lines():
    from conftest import pulse
    time = np.linspace(0, 6e-9, 60001)
    run = {"time": time, "v(lo_ip)": 1.2 * pulse(time, 2.1e-9, 0.254e-9),
           "v(lo_qp)": 1.2 * pulse(time, 2.353e-9, 0.25e-9), "v(lo_ib)": 1.2 * pulse(time, 2.35e-9, 0.25e-9, 0.5e-9)}
    reference = 2.1e-9 + 0.127e-9
    for node, strobe, offset, width in (("lo_ip", 2.3e-9, 0.0, 0.254e-9), ("lo_qp", 2.05e-9, 0.251e-9, 0.25e-9)):
        bench, values = model.recorded_period(run, node, strobe, reference)
        assert values[0] == values[-1]
        # three periods of the repeated line, read after the first
        repeated = np.concatenate([values[:-1]] * 3)
        times = np.arange(len(repeated)) * model.REPLAY_STEP
        centre, found = model.pulse_shape(times, repeated, 0.6, model.PERIOD)
        assert found == pytest.approx(width, abs=2e-12)
        assert (centre - model.PERIOD) % model.PERIOD == pytest.approx(model.REPLAY_CENTRE + offset, abs=2e-12)
    # a MID line pulses twice in each period
    _, values = model.recorded_period(run, "lo_ib", 2.3e-9, reference)
    assert len(crossings_of(values)) == 2
    with pytest.raises(MeasurementError):
        model.recorded_period(run, "lo_ip", 5.5e-9, reference)


def crossings_of(values):
    from measure.waveform import crossings
    return crossings(np.arange(len(values)) * model.REPLAY_STEP, values, 0.6, rising=True)


def test_thinned_line_stays_within_tolerance():
    from conftest import pulse
    times = np.arange(1001) * 1e-12
    values = 1.2 * pulse(times, 0.3e-9, 0.25e-9, edge=30e-12)
    kept = model.thinned(times, values)
    assert len(kept) < 100
    assert np.max(np.abs(np.interp(times, times[kept], values[kept]) - values)) <= model.REPLAY_TOLERANCE


def test_weights_need_every_cell(tmp_path):
    rows = ["v-sweep i(vprobe_p)"] + [f"{k} {250e-6 if k < 31 else 250e-6 / 2 ** (k - 30)}" for k in range(36)]
    (tmp_path / "weights.txt").write_text("\n".join(rows) + "\n")
    weights, _ = model.weights(tmp_path)
    assert weights[:31] == pytest.approx([32.0] * 31)
    assert weights[31:] == pytest.approx([16, 8, 4, 2, 1])
    (tmp_path / "weights.txt").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        model.weights(tmp_path)
