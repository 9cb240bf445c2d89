"""The model bench: block runs for the model's parameters, the wideband predistortion on the model,
and one whole-core run to compare it with."""

import math
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import model_params, ngspice
from measure.model_params import CELLS, FULL_SCALE, ModelParameters
from measure.predistortion import (PERIOD_SAMPLES, TONES_HZ, ModelConstellation, envelope, leakage_tones,
                                   predistort)
from measure.waveform import MeasurementError, crossings, phasor, read_wrdata

PERIOD = 1e-9
OMEGA = 2 * math.pi / PERIOD
SAMPLE_PS = 8000.0
GRID_PS = 8.0
FIRST_LOAD_PS = 1000.0     # the testbench's first load toggle
LEAKAGE_PEAK = 0.9         # of the reachable amplitude
BAND_HZ = 10e6
SETTLE = 0.8e-9            # after a strobe_i, before a whole-core window; 0.6 ns read 0.7% low at ss_cold
COMPARED = [(FULL_SCALE, 0), (600, -400)]
MODEL_FILES = [ngspice.ROOT / "model" / "mondra_model.sv", ngspice.ROOT / "model" / "model_testbench.sv"]


# DECKS

def array_pins(gates):
    """The array's pin list, gates[k] giving (ip, qp, in, qn, mid) of cell k."""
    nodes = " ".join(" ".join(gates(k)) for k in range(CELLS))
    return f"Xarray {nodes} vtail outp outn ct tail_rtn 0 dac_array"


def weights_deck():
    gates = "\n".join(f"Bip{k} g_ip{k} 0 V = {{vdd}}*max(0, 1 - abs(V(select) - {k}))\n"
                      f"Bmid{k} g_mid{k} 0 V = {{vdd}}*min(1, abs(V(select) - {k}))" for k in range(CELLS))
    array = array_pins(lambda k: (f"g_ip{k}", "gate_low", "gate_low", "gate_low", f"g_mid{k}"))
    return f"""
* SUPPLIES AND REFERENCE
Vsupply vdd_pin 0 {{vdd}}
Vcentre vct_pin 0 {{vct}}
Iref vdd_pin iref 100u
Rref vdd_pin iref 1meg
Lreturn tail_rtn return_mid 500p
Rreturn return_mid 0 1.26

* OUTPUTS
* The selected cell steers to outp and every other cell to MID, so i(vprobe_p) is that cell alone.
Vprobe_p vct_pin outp 0
Vprobe_n vct_pin outn 0
Vprobe_ct vct_pin ct 0
.nodeset v(vtail)=0.5 v(iref)=0.5

* GATES
Vselect select 0 0
Vlow gate_low 0 0
{gates}

{array}
Xbias iref vtail tail_rtn vdd_pin 0 tail_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vselect 0 {CELLS - 1} 1
wrdata weights.txt i(vprobe_p)
.endc
.end
"""


def front_end_lines(array):
    """The bench front end with an AC current into the port, and the array held by two levels."""
    held = ""
    if array:
        held = "\n".join([
            "* HELD GATES",
            "* Every cell in MID, or every cell on outp, set by held_on.",
            "Vheld_mid held_mid 0 {vdd*(1 - held_on)}",
            "Vheld_ip held_ip 0 {vdd*held_on}",
            "Vlow gate_low 0 0",
            array_pins(lambda k: ("held_ip", "gate_low", "gate_low", "gate_low", "held_mid")),
            "Xbias iref vtail tail_rtn vdd_pin 0 tail_bias",
            ".nodeset v(vtail)=0.5 v(iref)=0.5",
        ])
    ties = "\n".join(f"Vtie_tx{phase} lo_tx{phase} 0 0" for phase in (0, 90, 180, 270))
    return f""".include {ngspice.ROOT}/benches/frontend.inc
.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0 held_on=0

* The transmit branch's inputs are the core's lo_tx pins, held low here.
{ties}

* PORT CURRENT
* One ampere into outp_fe and out of outn_fe, so i(outp) - i(outn) is two amperes.
Iport outn_fe outp_fe dc 0 ac 1

{held}
"""


def admittance_deck():
    return front_end_lines(True) + """
.control
set num_threads=1
ac lin 1 1e9 1e9
let port = v(outp_fe) - v(outn_fe)
let mid_re = real(port)
let mid_im = imag(port)
echo "port_mid = $&mid_re $&mid_im"
alterparam held_on=1
reset
ac lin 1 1e9 1e9
let port = v(outp_fe) - v(outn_fe)
let on_re = real(port)
let on_im = imag(port)
echo "port_on = $&on_re $&on_im"
.endc
.end
"""


def front_end_deck():
    return front_end_lines(False) + """
.control
set num_threads=1
ac lin 1 1e9 1e9
let port = v(outp_fe) - v(outn_fe)
let alone_re = real(port)
let alone_im = imag(port)
echo "port_alone = $&alone_re $&alone_im"
.endc
.end
"""


LINE_NODES = ["lo_ip", "lo_in", "lo_qp", "lo_qn"]
MID_NODES = ["lo_ib", "lo_qb"]
LINES_SAVED = (["v(lo_tx0)"] + [f"v({node})" for node in LINE_NODES + MID_NODES]
               + ["v(strobe_i)", "v(strobe_q)", "v(load_lines)", "v(g_ip0)", "v(g_in0)", "v(g_qp0)", "v(g_qn0)"])

# Line states, one after each load toggle: the cells with the I bit, the cells with the Q bit,
# and whether both words are negative. The sign flip follows the full state, so cell 0 keeps both
# bits across it and its gate pulses give the update times. At ss_cold the first strobes after
# reset left the data latches of this run at zero, so the first state is only a start.
ALL = range(36)
LINE_STATES = {
    "start": (ALL, ALL, 0),
    "both": (ALL, ALL, 0),
    "both_negative": (ALL, ALL, 1),
    "half": (range(18), range(18), 0),
    "idle": ((), (), 0),
}
GAIN_STATES = {"i": ["idle", "half", "both"], "q": ["idle", "half", "both"]}
# The toggles are whole LO periods apart, so every load meets lo_tx270 at the same phase. The
# start takes one period; the others two, so that the bits of a state change 0.5 ns after its
# toggle, clear of the last strobe_i and well before the state's own strobe_q at every corner,
# and each state has a second period to be measured in.
LINES_LOADS = [0.9e-9, 1.9e-9, 3.9e-9, 5.9e-9, 7.9e-9]
LINES_CHANGE = 0.5e-9
LINES_STOP = "11.6n"
UPDATE_LOAD = list(LINE_STATES).index("both_negative")


def lines_loads():
    return LINES_LOADS


def state_pwl(values):
    """PWL points of a level that takes values[k] from LINES_CHANGE after load k (the first from t = 0)."""
    points = [f"0 {{vdd*{values[0]}}}"]
    for load, previous, value in zip(lines_loads()[1:], values, values[1:]):
        change = load + LINES_CHANGE
        points.append(f"{change:.4e} {{vdd*{previous}}} {change + 50e-12:.4e} {{vdd*{value}}}")
    return "pwl(" + " ".join(points) + ")"


def sample_clock_nodeset(prefix):
    """The sample clock's reset state, for the operating point."""
    nodes = ["run", "q1", "q2", "q3", "q4"]
    values = " ".join(f"v({prefix}xsample_clock.{node})=0" for node in nodes)
    return f".nodeset {values} v({prefix}xsample_clock.hold_b)={{vdd}} v(clk_fs)=0"


def lines_deck():
    """The LO path with 36 real cell drivers on its lines, taking the line states one by one."""
    drivers = []
    for k in range(CELLS):
        for rail, column in (("i", 0), ("q", 1)):
            bits = [int(k in cells[column]) for cells in LINE_STATES.values()]
            drivers.append(f"Vbit_{rail}{k} bit_{rail}{k}_src 0 {state_pwl(bits)}")
            drivers.append(f"Rbit_{rail}{k} bit_{rail}{k}_src bit_{rail}{k} 1k")
        drivers.append(f"Xcd{k} bit_i{k} bit_q{k} strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb "
                       f"g_ip{k} g_qp{k} g_in{k} g_qn{k} g_mid{k} vdd_pin 0 cell_driver")
        drivers += [f"Cgate_{gate}{k} g_{gate}{k} 0 14f" for gate in ("ip", "qp", "in", "qn", "mid")]
    negative = state_pwl([negative for _, _, negative in LINE_STATES.values()])
    signs = "\n".join(f"Vsign_{word} sign_{word}_src 0 {negative}\nRsign_{word} sign_{word}_src sign_{word} 1k"
                      for word in ("i", "q"))
    load = " ".join(f"{edge:.4e} {{vdd*{index % 2}}} {edge + 50e-12:.4e} {{vdd*{(index + 1) % 2}}}"
                    for index, edge in enumerate(lines_loads()))
    wires = "\n".join(f"Cwire_{node} {node} 0 105f" for node in LINE_NODES + MID_NODES + ["strobe_i", "strobe_q"])
    transmit = "\n".join(f"Xtx{phase} lo_tx{phase} tx{phase} vtx_pin 0 lo_last\nCtx{phase} tx{phase} 0 300f"
                         for phase in (0, 90, 180, 270))
    saved = " ".join(LINES_SAVED)
    return f""".include {ngspice.ROOT}/benches/stimulus.inc
.param fc=1e9 t_clock=0 t_stop=1 t_reset=0.30n t_load1=20n t_load2=30n

* SUPPLIES
Vsupply vdd_pin 0 {{vdd}}
Vtransmit vtx_pin 0 {{vdd}}

* LOAD
* One toggle for each line state; the stimulus's own load pin is left idle.
Vload_lines load_lines_src 0 pwl(0 0 {load})
Rload_lines load_lines_src load_lines 1k

* LO PATH
Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 vdd_pin 0 lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 vdd_pin 0 lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n sign_i sign_q load_lines lo_ip lo_qp lo_in lo_qn lo_ib
+ lo_qb strobe_i strobe_q vdd_pin 0 lo_driver
Xsample_clock lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n clk_fs vdd_pin 0 sample_clock
Cclk_fs clk_fs 0 10f
* Without the sample clock's reset state the operating point failed at ss_cold.
{sample_clock_nodeset("")}

* TRANSMIT BRANCH
{transmit}

* LINE WIRES
* As in the core, along the 36 cell drivers.
{wires}

* SIGNS
{signs}

* CELL DRIVERS
* Each gate output carries a unit switch gate and the drawn wire inside the array, about 14 fF.
{chr(10).join(drivers)}

.save {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {LINES_STOP} 0 5p
wrdata lines.txt {saved}
.endc
.end
"""


PULSE_SAVED = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vprobe_p)", "i(vprobe_n)"]
PULSE_WINDOW = 1.2e-9
REPLAY_CENTRE = 0.375e-9   # where the bench puts the centre of the ph0 line's pulse
REPLAY_STEP = 1e-12
REPLAY_TOLERANCE = 5e-3    # V, about 0.2 ps of edge


def thinned(times, values, tolerance=REPLAY_TOLERANCE):
    """Indices of the points that keep values within tolerance of straight lines between them."""
    kept = [0]
    anchor = 0
    for index in range(2, len(times)):
        span = slice(anchor + 1, index)
        chord = values[anchor] + (values[index] - values[anchor]) * (times[span] - times[anchor]) / (
            times[index] - times[anchor])
        if np.any(np.abs(values[span] - chord) > tolerance):
            anchor = index - 1
            kept.append(anchor)
    kept.append(len(times) - 1)
    return kept


def replay_source(node, line):
    """A source that repeats one recorded period of a line, in bench time, through about the on
    resistance of the last stage.

    A PWL source puts a breakpoint at every point, and its runs took three times as long, so a
    behavioural source reads the table at the time within the period.
    """
    times, values = line
    points = ", ".join(f"{times[index]:.6e}, {values[index]:.5f}" for index in thinned(times, values))
    return (f"Brecorded_{node} recorded_{node} 0 V = pwl(time - {PERIOD:g}*floor(time/{PERIOD:g}), {points})\n"
            f"Rline_{node} recorded_{node} {node} 40")


def pulse_deck(name, bit_i, bit_q, lines):
    """One cell driver switching unit 0, its six lines replayed from the LO path."""
    other = ("gate_low",) * 4 + ("gate_high",)
    array = array_pins(lambda k: ("g_ip", "g_qp", "g_in", "g_qn", "g_mid") if k == 0 else other)
    sources = "\n".join(replay_source(node, lines[node]) for node in LINE_NODES + MID_NODES)
    saved = " ".join(PULSE_SAVED)
    return f"""
* SUPPLIES
Vsupply vdd_pin 0 {{vdd}}
Vcentre vct_pin 0 {{vct}}

* REFERENCE AND TAIL RETURN
Iref vdd_pin iref 100u
Rref vdd_pin iref 1meg
Lreturn tail_rtn return_mid 500p
Rreturn return_mid 0 1.26

* OUTPUTS
* The output lines are held at vct, so i(outp) - i(outn) is the cell's Norton current.
Vprobe_p vct_pin outp 0
Vprobe_n vct_pin outn 0
Vprobe_ct vct_pin ct 0

* LINES
* One period of each line as the LO path drove it, repeated. The handovers of a cell with both
* bits follow the edges of two lines, so the bench takes the recorded edges and not a copy of
* the last stage.
{sources}

* BITS AND STROBES
* The latches take the bits while the strobes are high and hold them from 0.3 ns.
Vbit_i bit_i_source 0 {{vdd*{bit_i}}}
Vbit_q bit_q_source 0 {{vdd*{bit_q}}}
Rbit_i bit_i_source bit_i 1k
Rbit_q bit_q_source bit_q 1k
Vstrobe strobe_source 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
Rstrobe_i strobe_source strobe_i 50
Rstrobe_q strobe_source strobe_q 50

* CELL DRIVER AND ARRAY
* Unit 0 is driven; every other cell is held in MID by bench levels.
Xdriver bit_i bit_q strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip g_qp g_in g_qn g_mid
+ vdd_pin 0 cell_driver
Vgate_low gate_low 0 0
Vgate_high gate_high 0 {{vdd}}
{array}
Xbias iref vtail tail_rtn vdd_pin 0 tail_bias
.nodeset v(vtail)=0.5 v(iref)=0.5

.save {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 2.25n 0 5p
wrdata {name}.txt {saved}
.endc
.end
"""


CORE_SAVED = ["i(vprobe_p)", "i(vprobe_n)", "v(lo_tx0)", "v(xdut.strobe_i)", "v(xdut.strobe_q)"]
CORE_LOADS = (0.9e-9, 2.9e-9)
CORE_STOP = "6.5n"


def core_deck():
    """Full-scale I-only from the first load, then (600, -400) from the second."""
    (code_i, code_q), (code_i2, code_q2) = COMPARED
    saved = " ".join(CORE_SAVED)
    return f""".include {ngspice.ROOT}/benches/frontend.inc
.include {ngspice.ROOT}/benches/stimulus.inc
.include {ngspice.ROOT}/benches/core_step.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1={CORE_LOADS[0]:.4g} t_load2={CORE_LOADS[1]:.4g}
.param code_i={abs(code_i)} code_q={abs(code_q)} negative_i={int(code_i < 0)} negative_q={int(code_q < 0)}
.param code_i2={abs(code_i2)} code_q2={abs(code_q2)} negative_i2={int(code_i2 < 0)} negative_q2={int(code_q2 < 0)}
.param t_change={CORE_LOADS[1] - 0.1e-9:.4g}

.save {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {CORE_STOP} 0 5p
wrdata core.txt {saved}
.endc
.end
"""


# MEASUREMENTS

def printed_pair(log, name):
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == name and fields[1] == "=":
            try:
                return complex(float(fields[2]), float(fields[3]))
            except ValueError:
                break
    raise MeasurementError(f"the run printed no {name}")


def admittance_ms(log, name):
    """Port admittance in mS, as i(outp) - i(outn) over v(outp) - v(outn), for a 1 A injection."""
    voltage = printed_pair(log, name)
    if voltage == 0 or not np.isfinite(abs(voltage)):
        raise MeasurementError(f"{name} gave no port voltage")
    return 2.0 / voltage * 1e3


def weights(folder):
    path = Path(folder) / "weights.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = path.read_text().split("\n")[1:]
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows if row.strip()])
    except ValueError:
        raise MeasurementError(f"{path} is not numeric") from None
    if data.shape != (CELLS, 2) or not np.allclose(data[:, 0], np.arange(CELLS)):
        raise MeasurementError(f"{path} does not hold one current for each of the {CELLS} cells")
    current = data[:, 1]
    units = current[:31]
    if np.any(current <= 0) or np.mean(units) < 100e-6:
        raise MeasurementError("a cell carries no current, so the array is not biased")
    return 32 * current / np.mean(units), units[0]


def pulse_shape(time, values, level, after):
    """Centre and width at level of the first pulse that rises after the given time."""
    rises = crossings(time, values, level, rising=True)
    rises = rises[rises > after]
    if not len(rises):
        raise MeasurementError(f"no pulse rises after {after * 1e9:.3f} ns")
    falls = crossings(time, values, level, rising=False)
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise MeasurementError(f"the pulse at {rises[0] * 1e9:.3f} ns does not end")
    return (rises[0] + falls[0]) / 2, falls[0] - rises[0]


def pulse_phasor(centre, width):
    """Fundamental of a rectangular pulse, up to a common factor."""
    return math.sin(math.pi * width / PERIOD) * np.exp(-1j * OMEGA * centre)


def pair_phasor(shapes, plus, minus):
    return (pulse_phasor(*shapes[plus]) - pulse_phasor(*shapes[minus])) / 2


def strobes_after(run, rail, vdd, first_load=LINES_LOADS[0], count=len(LINE_STATES), name=None):
    """Rising and falling edges of the rail's strobe pulses that follow the first load, one for each load."""
    values = run[name or f"v(strobe_{rail})"]
    rises = crossings(run["time"], values, vdd / 2, rising=True)
    rises = rises[rises > first_load]
    falls = crossings(run["time"], values, vdd / 2, rising=False)
    if len(rises) < count:
        raise MeasurementError(f"{len(rises)} {rail.upper()} strobes follow the loads, not {count}")
    if len(rises) > count:
        raise MeasurementError(f"{len(rises)} {rail.upper()} strobes follow {count} loads")
    ends = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise MeasurementError(f"the {rail.upper()} strobe at {rise * 1e9:.3f} ns does not close")
        ends.append(later[0])
    return rises, np.array(ends)


def rail_of(node):
    return "q" if "q" in node else "i"


def line_states(folder, vdd):
    """For each line state: the line shapes after its strobes and lo_tx0's phase, and the run."""
    run = read_wrdata(Path(folder) / "lines.txt", LINES_SAVED)
    time = run["time"]
    level = vdd / 2
    strobes = {rail: strobes_after(run, rail, vdd) for rail in "iq"}

    # The bits and signs of a state must change after the last state's strobe_i has shut, and
    # settle well before the state's own strobe_q opens, or the first pulse of a swapped line is
    # cut.
    states = list(LINE_STATES.values())
    for index, load in enumerate(lines_loads()[1:], start=1):
        change = load + LINES_CHANGE
        if states[index] == states[index - 1]:
            continue
        if not strobes["i"][1][index - 1] < change - 50e-12 or not strobes["q"][0][index] > change + 300e-12:
            raise MeasurementError(f"the bits of line state {index} change outside the gap between the strobes")

    # Every state is taken in its second period. At ss_cold the first pulse of a line that a sign
    # flip swaps came out up to 15 ps narrow.
    states = []
    for index in range(len(LINE_STATES)):
        shapes = {node: pulse_shape(time, run[f"v({node})"], level, strobes[rail_of(node)][0][index] + PERIOD)
                  for node in LINE_NODES + MID_NODES}
        # lo_tx0's fundamental, as the whole-core comparison takes it
        reference = phasor(time, run["v(lo_tx0)"], strobes["q"][0][index] + PERIOD, PERIOD, 1)
        if abs(reference) < 0.1 * vdd:
            raise MeasurementError("lo_tx0 has no fundamental in the line run")
        states.append((shapes, reference / abs(reference)))
    return states, run, strobes


def update_times(run, vdd, strobes):
    """Time from the sign-flip load edge to each rail's step, in ps: the midpoint between the last
    old and the first new gate pulse of cell 0, the first new one being the first after the strobe."""
    time = run["time"]
    level = vdd / 2
    edges = np.sort(np.concatenate([crossings(time, run["v(load_lines)"], level, rising=True),
                                    crossings(time, run["v(load_lines)"], level, rising=False)]))
    edges = edges[edges > lines_loads()[UPDATE_LOAD] - 20e-12]
    if not len(edges):
        raise MeasurementError("the sign-flip load never reaches the core")
    result = {}
    for rail, gates in (("i", ("v(g_ip0)", "v(g_in0)")), ("q", ("v(g_qp0)", "v(g_qn0)"))):
        strobe = strobes[rail][0][UPDATE_LOAD]
        centres = []
        for gate in gates:
            rises = crossings(time, run[gate], level, rising=True)
            falls = crossings(time, run[gate], level, rising=False)
            for rise in rises:
                later = falls[falls > rise]
                if len(later):
                    centres.append((rise + later[0]) / 2)
        centres = np.sort(centres)
        if not np.any(centres > strobe) or not np.any(centres < strobe):
            raise MeasurementError(f"cell 0 has no {rail.upper()} pulses on both sides of the sign-flip strobe")
        new = centres[centres > strobe][0]
        old = centres[centres < strobe][-1]
        result[rail] = ((old + new) / 2 - edges[0]) * 1e12
    return result


def pulse_current(folder, name):
    """Norton current of unit 0 (A, core convention) and its line shapes, over one period."""
    run = read_wrdata(Path(folder) / f"{name}.txt", PULSE_SAVED)
    time = run["time"]
    level = float(np.max(run["v(lo_ip)"])) / 2
    # The probes feed the pins from vct, so a conducting switch reads positive; the core's pins
    # read the same current as negative.
    current = -phasor(time, run["i(vprobe_p)"] - run["i(vprobe_n)"], PULSE_WINDOW, PERIOD, 1)
    shapes = {node: pulse_shape(time, run[f"v({node})"], level, PULSE_WINDOW) for node in LINE_NODES}
    return current, shapes


def recorded_period(run, node, start, reference):
    """One period of a line in bench time from start, the line carrying ph0 centred at REPLAY_CENTRE.

    start is the opening of the line's strobe for the state. A line changes its phase, and its
    load changes, only while it rests, so the period from one strobe to the next holds one state
    and joins end to start.
    """
    time = run["time"]
    bench = np.arange(int(round(PERIOD / REPLAY_STEP)) + 1) * REPLAY_STEP
    recorded = start + (bench + reference - REPLAY_CENTRE - start) % PERIOD
    if start < time[0] or start + PERIOD > time[-1]:
        raise MeasurementError(f"the line run does not hold a whole period of {node}")
    values = np.interp(recorded, time, run[f"v({node})"])
    values[-1] = values[0]
    return bench, values


LOADED = [0, 18, 36]


def line_results(folder, vdd):
    """Line phasors against lo_tx0 for each line state, the recorded lines of the full states for
    the pulse benches, and the update times."""
    found, run, strobes = line_states(folder, vdd)
    phasors, replays = {}, {}
    for index, (name, (shapes, reference)) in enumerate(zip(LINE_STATES, found)):
        phasors[name] = (pair_phasor(shapes, "lo_ip", "lo_in") / reference,
                         pair_phasor(shapes, "lo_qp", "lo_qn") / reference)
        if name in ("both", "both_negative"):
            ph0 = shapes["lo_in" if LINE_STATES[name][2] else "lo_ip"][0]
            replays[name] = {node: recorded_period(run, node, strobes[rail_of(node)][0][index] + PERIOD, ph0)
                             for node in LINE_NODES + MID_NODES}
    return phasors, replays, update_times(run, vdd, strobes)


def pulse_cases(replays):
    """Bits and replayed lines of each pulse case, from the LO path at full scale.

    With I positive and Q negative the I lines come from the positive state and the Q lines from
    the negative one, each placed against its own ph0 line.
    """
    positive, negative = replays["both"], replays["both_negative"]
    opposite = dict(positive, **{node: negative[node] for node in ("lo_qp", "lo_qn", "lo_qb")})
    return {"i_only": (1, 0, positive), "q_only": (0, 1, positive), "both_equal": (1, 1, positive),
            "both_opposite": (1, 1, opposite)}


def parameters_from(folder, vdd):
    """The model's parameters from the block runs in folder, and the front end's admittance."""
    cell_weights, _ = weights(folder)
    line, _, updates = line_results(folder, vdd)
    pulses = {name: pulse_current(folder, name) for name in ("i_only", "q_only", "both_equal", "both_opposite")}
    admittance_log = (Path(folder) / "admittance.log").read_text(errors="replace")
    idle, on = admittance_ms(admittance_log, "port_mid"), admittance_ms(admittance_log, "port_on")
    front_end = admittance_ms((Path(folder) / "front_end.log").read_text(errors="replace"), "port_alone")

    # Unit 0's current per line-pair phasor on the bench, scaled to full scale, times the LO
    # path's line-pair phasor against lo_tx0 at each point of the table.
    scale = FULL_SCALE / cell_weights[0] * 1e3
    transfer_i = pulses["i_only"][0] / pair_phasor(pulses["i_only"][1], "lo_ip", "lo_in")
    transfer_q = pulses["q_only"][0] / pair_phasor(pulses["q_only"][1], "lo_qp", "lo_qn")
    i_only, q_only = pulses["i_only"][0], pulses["q_only"][0]
    negative_i = -line["both_negative"][0] / line["both"][0]
    negative_q = -line["both_negative"][1] / line["both"][1]
    parameters = ModelParameters(
        weights=[float(weight) for weight in cell_weights], gain_cells=LOADED,
        gain_i=[scale * transfer_i * line[state][0] for state in GAIN_STATES["i"]],
        gain_q=[scale * transfer_q * line[state][1] for state in GAIN_STATES["q"]],
        negative_i=negative_i, negative_q=negative_q,
        summation_equal=pulses["both_equal"][0] / (i_only + q_only) - 1,
        summation_opposite=pulses["both_opposite"][0] / (i_only - negative_q * q_only) - 1,
        admittance=idle, admittance_lsb=(on - idle) / float(np.sum(cell_weights)),
        update_q=updates["q"], update_i=updates["i"])
    return parameters, front_end


def core_phasors(folder, vdd):
    """Pin current phasors (mA, against lo_tx0) of the two codes of the whole-core run.

    Each window is one period from SETTLE after the code's strobe_i. The first must end before
    the second code's Q pulses, which start after its strobe_q has shut.
    """
    run = read_wrdata(Path(folder) / "core.txt", CORE_SAVED)
    time = run["time"]
    strobes_i, _ = strobes_after(run, "i", vdd, first_load=CORE_LOADS[0], count=2, name="v(xdut.strobe_i)")
    strobes_q, _ = strobes_after(run, "q", vdd, first_load=CORE_LOADS[0], count=2, name="v(xdut.strobe_q)")
    starts = strobes_i + SETTLE
    if starts[0] + PERIOD > strobes_q[1] + 0.1e-9:
        raise MeasurementError("the second code's Q pulses fall inside the first window")
    if starts[1] + PERIOD > time[-1]:
        raise MeasurementError(f"the run ends before the window after the strobe at {strobes_i[1] * 1e9:.2f} ns")
    result = []
    for start in starts:
        current = phasor(time, run["i(vprobe_p)"] - run["i(vprobe_n)"], start, PERIOD, 1)
        reference = phasor(time, run["v(lo_tx0)"], start, PERIOD, 1)
        if abs(reference) < 0.1 * vdd:
            raise MeasurementError("lo_tx0 has no fundamental in the window")
        result.append(current / (reference / abs(reference)) * 1e3)
    return result


# MODEL RUNS

def run_model(folder, parameters_file, name, codes, tones=(), grid_ps=GRID_PS, record_from_ps=0.0):
    """Runs the SystemVerilog model on signed codes and returns its recorded waveform as columns
    (time in ps, v_port, v_leak, i_dac), complex."""
    folder = Path(folder)
    lines = [f"sample_ps {SAMPLE_PS:g}", f"grid_ps {grid_ps:g}", f"record_from_ps {record_from_ps:.6f}",
             f"tones {len(tones)}"]
    lines += [f"tone {frequency:.9g} {amplitude.real:.12g} {amplitude.imag:.12g}" for frequency, amplitude in tones]
    lines += [f"samples {len(codes)}"] + [f"code {int(code_i)} {int(code_q)}" for code_i, code_q in codes] + ["end"]
    stimulus = folder / f"{name}.stimulus"
    stimulus.write_text("\n".join(lines) + "\n")
    compiled = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in MODEL_FILES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    waveform = folder / f"{name}.waveform"
    result = subprocess.run(["vvp", "-n", str(compiled), f"+model_params={parameters_file}", f"+stimulus={stimulus}",
                             f"+waveform={waveform}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
    try:
        data = np.loadtxt(waveform, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{waveform} cannot be read: {error}") from None
    if data.shape[1] != 7 or len(data) < 2:
        raise MeasurementError(f"{waveform} is garbled")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def in_band_power(values, grid_ps=GRID_PS, band=BAND_HZ):
    spectrum = np.fft.fft(values)
    frequency = np.fft.fftfreq(len(values), grid_ps * 1e-12)
    return float(np.sum(np.abs(spectrum[np.abs(frequency) <= band * (1 + 1e-9)]) ** 2))


def cancellation_db(port, leak, grid_ps=GRID_PS):
    """Ratio (dB) of the in-band powers of the leakage alone and the residual, over one period."""
    residual, leakage = in_band_power(port, grid_ps), in_band_power(leak, grid_ps)
    if residual <= 0 or leakage <= 0:
        raise MeasurementError("the in-band power of the leakage or the residual is zero")
    return 10 * math.log10(leakage / residual)


def wideband_cancellation(folder, parameters_file, parameters, assumed_updates=None, spectrum_file=None):
    """Cancellation (dB) of the ten-tone leakage by the predistorted codes, from the SV model.

    assumed_updates (I, Q in ps) replaces the update times that the pre-filter takes from the
    parameters, to show what a misplaced rail costs.
    """
    constellation = ModelConstellation(parameters)
    amplitudes = leakage_tones(LEAKAGE_PEAK * constellation.reachable())
    # Sample k is launched by toggle k + 1, after the last sample goes first.
    loads_ps = FIRST_LOAD_PS + (np.arange(PERIOD_SAMPLES) + 1) * SAMPLE_PS
    target = -envelope(amplitudes, loads_ps * 1e-12)
    update_i, update_q = assumed_updates or (parameters.update_i, parameters.update_q)
    code_i, code_q = predistort(constellation, target, SAMPLE_PS, update_i, update_q)

    # The last code goes first, so the recorded period starts with both rails already periodic.
    codes = [(code_i[-1], code_q[-1])] + list(zip(code_i, code_q))
    start = FIRST_LOAD_PS + SAMPLE_PS
    time, port, leak, _ = run_model(folder, parameters_file, "wideband", codes, list(zip(TONES_HZ, amplitudes)),
                                    record_from_ps=start)
    points = int(round(PERIOD_SAMPLES * SAMPLE_PS / GRID_PS))
    if len(time) < points or abs(time[0] - start) > 1e-3 or np.any(np.abs(np.diff(time[:points]) - GRID_PS) > 1e-3):
        raise MeasurementError("the model's waveform does not cover one period on the grid")
    if spectrum_file:
        write_spectrum(spectrum_file, port[:points], leak[:points])
    return cancellation_db(port[:points], leak[:points]), code_i, code_q


SPECTRUM_SPAN_HZ = 100e6


def write_spectrum(path, port, leak, grid_ps=GRID_PS):
    """Port voltage spectra (dBV a bin) of the leakage alone and of the residual, within the span."""
    frequency = np.fft.fftfreq(len(port), grid_ps * 1e-12)
    shown = np.argsort(frequency)
    shown = shown[np.abs(frequency[shown]) <= SPECTRUM_SPAN_HZ * (1 + 1e-9)]
    rows = ["frequency_mhz,leakage_dbv,residual_dbv"]
    leakage = np.abs(np.fft.fft(leak)) / len(leak)
    residual = np.abs(np.fft.fft(port)) / len(port)
    floor = 1e-15
    for index in shown:
        rows.append(f"{frequency[index] / 1e6:.3f},{20 * math.log10(max(leakage[index], floor)):.3f},"
                    f"{20 * math.log10(max(residual[index], floor)):.3f}")
    Path(path).write_text("\n".join(rows) + "\n")


CONSTELLATION_STEP = 62


def write_constellation(path, parameters):
    """The model's Norton current (mA) on a grid of the square set, ends included."""
    codes = np.unique(np.concatenate([np.arange(-FULL_SCALE, FULL_SCALE + 1, CONSTELLATION_STEP), [FULL_SCALE]]))
    grid_i, grid_q = np.meshgrid(codes, codes, indexing="ij")
    current = ModelConstellation(parameters).output(grid_i, grid_q)
    rows = ["code_i,code_q,current_re_ma,current_im_ma"]
    rows += [f"{i},{q},{value.real:.6f},{value.imag:.6f}"
             for i, q, value in zip(grid_i.ravel(), grid_q.ravel(), current.ravel())]
    Path(path).write_text("\n".join(rows) + "\n")


def model_pin_currents(folder, parameters_file, front_end):
    """The model's pin current (mA) at each compared code: the front end's share of the port."""
    time, port, _, _ = run_model(folder, parameters_file, "compared", COMPARED, grid_ps=100.0)
    result = []
    for index in range(len(COMPARED)):
        # the end of each hold, after both rails have taken the code
        at = FIRST_LOAD_PS + (index + 1) * SAMPLE_PS - 200.0
        point = np.argmin(np.abs(time - at))
        result.append(port[point] * front_end)
    return result


# BENCH

def jobs():
    count = int(os.environ.get("MONDRA_NGSPICE_JOBS", "3"))
    if count < 1:
        raise MeasurementError(f"MONDRA_NGSPICE_JOBS is {count}")
    return min(count, 3)


def main():
    started = clock.process_time()
    try:
        environment = ngspice.Environment()
        folder = environment.folder
        vdd = environment.vdd

        def run(name, title, body):
            return ngspice.run(folder, name, environment.deck(f"model: {title}", body))

        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            core = pool.submit(run, "core", "whole core, full-scale I-only then (600, -400)", core_deck())
            lines = pool.submit(run, "lines", "LO path and 36 cell drivers, four line states", lines_deck())
            small = [pool.submit(run, "weights", "cell weights at the operating point", weights_deck()),
                     pool.submit(run, "admittance", "port admittance, array held", admittance_deck()),
                     pool.submit(run, "front_end", "port admittance of the front end alone", front_end_deck())]
            lines.result()
            _, replays, _ = line_results(folder, vdd)
            pulses = [pool.submit(run, name, f"one cell driver and unit 0, {name.replace('_', ' ')}",
                                  pulse_deck(name, *case)) for name, case in pulse_cases(replays).items()]
            for future in small + pulses:
                future.result()

            # PARAMETERS AND CANCELLATION
            parameters, front_end = parameters_from(folder, vdd)
            parameters.comments = [f"Block runs of the model bench at corner {environment.corner or 'unnamed'}."]
            parameters_file = folder / "model.params"
            model_params.write(parameters_file, parameters)
            write_constellation(folder / "constellation.csv", parameters)
            cancellation, code_i, code_q = wideband_cancellation(folder, parameters_file, parameters,
                                                                 spectrum_file=folder / "residual_spectrum.csv")
            modelled = model_pin_currents(folder, parameters_file, front_end)
            core.result()
        measured = core_phasors(folder, vdd)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    full_scale = abs(measured[0])
    errors = [abs(model - transistor) / full_scale * 100 for model, transistor in zip(modelled, measured)]
    children = os.times()
    print(f"cancellation_db = {cancellation:.6g}")
    print(f"fullscale_error_db = {20 * math.log10(abs(modelled[0]) / abs(measured[0])):.6g}")
    print(f"complex_error_pct = {max(errors):.6g}")
    print(f"fullscale_complex_error_pct = {errors[0]:.6g}")
    print(f"partial_complex_error_pct = {errors[1]:.6g}")
    print(f"fullscale_ma = {abs(measured[0]):.6g}")
    print(f"fullscale_model_ma = {abs(modelled[0]):.6g}")
    print(f"partial_phase_error_deg = {math.degrees(np.angle(modelled[1] / measured[1])):.6g}")
    print(f"update_q_ps = {parameters.update_q:.6g}")
    print(f"update_i_ps = {parameters.update_i:.6g}")
    print(f"codes_peak_lsb = {int(max(np.max(np.abs(code_i)), np.max(np.abs(code_q))))}")
    print(f"cpu_s = {clock.process_time() - started + children.children_user + children.children_system:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
