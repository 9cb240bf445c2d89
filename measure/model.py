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
SETTLE = 1.5e-9            # after a strobe_i, before a whole-core window
LOADED = [0, 18, 36]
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
LINES_SAVED = (["v(lo_tx0)"] + [f"v({node})" for node in LINE_NODES]
               + ["v(strobe_i)", "v(strobe_q)", "v(load)", "v(g_ip0)", "v(g_in0)", "v(g_qp0)", "v(g_qn0)"])
LINES_STOP = "4.3n"
LINES_LOADS = (0.9e-9, 2.0e-9)
LINES_CHANGE = "2.6n"


def lines_deck(name, first, second):
    """The LO path with 36 real cell drivers on its lines, in two states (loaded cells, negative)
    that the two loads take in turn."""
    (loaded_first, negative_first), (loaded_second, negative_second) = first, second
    drivers = []
    for k in range(CELLS):
        bit_first, bit_second = int(k < loaded_first), int(k < loaded_second)
        drivers.append(f"Vbit{k} bit{k}_src 0 pwl(0 {{vdd*{bit_first}}} {LINES_CHANGE} {{vdd*{bit_first}}} "
                       f"{{{LINES_CHANGE} + 50p}} {{vdd*{bit_second}}})")
        drivers.append(f"Rbit{k} bit{k}_src bit{k} 1k")
        drivers.append(f"Xcd{k} bit{k} bit{k} strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb "
                       f"g_ip{k} g_qp{k} g_in{k} g_qn{k} g_mid{k} vdd_pin 0 cell_driver")
        drivers += [f"Cgate_{gate}{k} g_{gate}{k} 0 14f" for gate in ("ip", "qp", "in", "qn", "mid")]
    signs = "\n".join(
        f"Vsign_{word} sign_{word}_src 0 pwl(0 {{vdd*{negative_first}}} {LINES_CHANGE} {{vdd*{negative_first}}} "
        f"{{{LINES_CHANGE} + 50p}} {{vdd*{negative_second}}})\nRsign_{word} sign_{word}_src sign_{word} 1k"
        for word in ("i", "q"))
    wires = "\n".join(f"Cwire_{node} {node} 0 105f"
                      for node in LINE_NODES + ["lo_ib", "lo_qb", "strobe_i", "strobe_q"])
    transmit = "\n".join(f"Xtx{phase} lo_tx{phase} tx{phase} vtx_pin 0 lo_last\nCtx{phase} tx{phase} 0 300f"
                         for phase in (0, 90, 180, 270))
    saved = " ".join(LINES_SAVED)
    return f""".include {ngspice.ROOT}/benches/stimulus.inc
.param fc=1e9 t_clock=0 t_stop=1 t_reset=0.30n t_load1={LINES_LOADS[0]} t_load2={LINES_LOADS[1]}

* SUPPLIES
Vsupply vdd_pin 0 {{vdd}}
Vtransmit vtx_pin 0 {{vdd}}

* LO PATH
Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 vdd_pin 0 lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 vdd_pin 0 lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib
+ lo_qb strobe_i strobe_q vdd_pin 0 lo_driver

* TRANSMIT BRANCH
{transmit}

* LINE WIRES
* As in the core, along the 36 cell drivers.
{wires}

* SIGNS
{signs}

* CELL DRIVERS
* Both bits of the loaded cells are set, the rest are idle. Each gate output carries a unit
* switch gate and the drawn wire inside the array, about 14 fF.
{chr(10).join(drivers)}

.save {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {LINES_STOP} 0 5p
wrdata {name}.txt {saved}
.endc
.end
"""


PULSE_SAVED = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vprobe_p)", "i(vprobe_n)"]
PULSE_WINDOW = 1.2e-9


def pulse_deck(name, bit_i, bit_q, starts):
    """One cell driver switching unit 0 on bench lines, each line's pulse starting at starts[node] (s)."""
    sources = []
    for node in LINE_NODES:
        line = node[3:]
        sources.append(f"Vsource_{line} source_{line} 0 pulse({{vdd}} 0 {starts[node] - 15e-12:.6e} 30p 30p "
                       f"{{0.25*period - 30p}} {{period}})")
    other = ("gate_low",) * 4 + ("gate_high",)
    array = array_pins(lambda k: ("g_ip", "g_qp", "g_in", "g_qn", "g_mid") if k == 0 else other)
    saved = " ".join(PULSE_SAVED)
    return f""".param period=1n line_load=235f mid_line_load=275f

* SUPPLIES
* The line drivers run from their own supply.
Vsupply vdd_pin 0 {{vdd}}
Vline vdd_line 0 {{vdd}}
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
* Copies of lo_driver's last stage into the load of the other cell drivers and the wire, each
* fed from a pulse that is low for 250 ps at half swing and placed as the LO path places it.
{chr(10).join(sources)}
Vsource_ib source_ib 0 pulse(0 {{vdd}} {{0.25*period - 15p}} 30p 30p {{0.25*period - 30p}} {{0.5*period}})
Vsource_qb source_qb 0 pulse(0 {{vdd}} {{0.50*period - 15p}} 30p 30p {{0.25*period - 30p}} {{0.5*period}})
Rsource_ip source_ip drive_ip 50
Rsource_qp source_qp drive_qp 50
Rsource_in source_in drive_in 50
Rsource_qn source_qn drive_qn 50
Rsource_ib source_ib drive_ib 50
Rsource_qb source_qb drive_qb 50
Xline_ip drive_ip lo_ip vdd_line 0 lo_last
Xline_qp drive_qp lo_qp vdd_line 0 lo_last
Xline_in drive_in lo_in vdd_line 0 lo_last
Xline_qn drive_qn lo_qn vdd_line 0 lo_last
Xline_ib drive_ib lo_ib vdd_line 0 lo_last
Xline_qb drive_qb lo_qb vdd_line 0 lo_last
Cline_ip lo_ip 0 {{line_load}}
Cline_qp lo_qp 0 {{line_load}}
Cline_in lo_in 0 {{line_load}}
Cline_qn lo_qn 0 {{line_load}}
Cline_ib lo_ib 0 {{mid_line_load}}
Cline_qb lo_qb 0 {{mid_line_load}}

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

.save {saved}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 2.5n 0 5p
wrdata {name}.txt {saved}
.endc
.end
"""


CORE_SAVED = ["i(vprobe_p)", "i(vprobe_n)", "v(lo_tx0)", "v(xdut.strobe_i)"]
CORE_STOP = "8.0n"


def core_deck():
    """Full-scale I-only from the first load, then (600, -400) from the second."""
    (code_i, code_q), (code_i2, code_q2) = COMPARED
    saved = " ".join(CORE_SAVED)
    return f""".include {ngspice.ROOT}/benches/frontend.inc
.include {ngspice.ROOT}/benches/stimulus.inc
.include {ngspice.ROOT}/benches/core_step.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=4.0n
.param code_i={abs(code_i)} code_q={abs(code_q)} negative_i={int(code_i < 0)} negative_q={int(code_q < 0)}
.param code_i2={abs(code_i2)} code_q2={abs(code_q2)} negative_i2={int(code_i2 < 0)} negative_q2={int(code_q2 < 0)}
.param t_change=3.9n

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


def line_states(folder, name, vdd):
    """For each of the run's two states: the line shapes after its strobes, and lo_tx0's centre."""
    run = read_wrdata(Path(folder) / f"{name}.txt", LINES_SAVED)
    time = run["time"]
    level = vdd / 2
    strobes_q, strobes_i = strobes_after(run, "q", vdd), strobes_after(run, "i", vdd)
    states = []
    for strobe_q, strobe_i in zip(strobes_q, strobes_i):
        shapes = {node: pulse_shape(time, run[f"v({node})"], level, strobe_q if "q" in node else strobe_i)
                  for node in LINE_NODES}
        centre, _ = pulse_shape(time, run["v(lo_tx0)"], level, strobe_q)
        states.append((shapes, centre))
    return states, run


def strobes_after(run, rail, vdd, first_load=LINES_LOADS[0], count=2, name=None):
    """Rising edges of the rail's strobe that follow the loads, one for each load."""
    strobes = crossings(run["time"], run[name or f"v(strobe_{rail})"], vdd / 2, rising=True)
    strobes = strobes[strobes > first_load]
    if len(strobes) < count:
        raise MeasurementError(f"{len(strobes)} {rail.upper()} strobes follow the loads, not {count}")
    return strobes[:count]


def update_times(run, vdd):
    """Time from the second load edge to each rail's step, in ps: the midpoint between the last old
    and the first new gate pulse of cell 0, the first new one being the first after the strobe."""
    time = run["time"]
    level = vdd / 2
    edges = np.sort(np.concatenate([crossings(time, run["v(load)"], level, rising=True),
                                    crossings(time, run["v(load)"], level, rising=False)]))
    edges = edges[edges > LINES_LOADS[1] - 20e-12]
    if not len(edges):
        raise MeasurementError("the second load never reaches the core")
    result = {}
    for rail, gates in (("i", ("v(g_ip0)", "v(g_in0)")), ("q", ("v(g_qp0)", "v(g_qn0)"))):
        strobe = strobes_after(run, rail, vdd)[1]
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
            raise MeasurementError(f"cell 0 has no {rail.upper()} pulses on both sides of the second strobe")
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


def bench_starts(shapes, nodes, reference):
    """Starts of the bench lines' pulses that keep the LO path's spacing from the reference line,
    which is placed a quarter period in."""
    return {node: PERIOD / 4 + (shapes[node][0] - shapes[reference][0]) % PERIOD for node in nodes}


STATES = {"lines_low": [(0, 0), (18, 0)], "lines_full": [(36, 0), (36, 1)]}


def line_results(folder, vdd):
    """Line phasors against lo_tx0 for each (loaded cells, negative) state, the shapes at full
    scale for the pulse benches, and the update times."""
    phasors, shapes = {}, {}
    for name, pairs in STATES.items():
        found, run = line_states(folder, name, vdd)
        for pair, (state_shapes, tx0) in zip(pairs, found):
            reference = np.exp(-1j * OMEGA * tx0)
            phasors[pair] = (pair_phasor(state_shapes, "lo_ip", "lo_in") / reference,
                             pair_phasor(state_shapes, "lo_qp", "lo_qn") / reference)
            shapes[pair] = state_shapes
        if name == "lines_full":
            updates = update_times(run, vdd)
    return phasors, shapes, updates


def pulse_starts(shapes):
    """Bench line placement for each pulse case, from the LO path at full scale.

    The summation terms follow the gap or overlap of a shared cell's I and Q pulses, so the bench
    lines keep the LO path's spacing. With both signs negative lo_in carries ph0, and the negative
    Q lines keep their spacing from it.
    """
    positive = bench_starts(shapes[(36, 0)], LINE_NODES, "lo_ip")
    swapped = dict(positive, **bench_starts(shapes[(36, 1)], ["lo_qp", "lo_qn"], "lo_in"))
    return {"i_only": (1, 0, positive), "q_only": (0, 1, positive), "both_equal": (1, 1, positive),
            "both_opposite": (1, 1, swapped)}


def parameters_from(folder, vdd):
    """The model's parameters from the block runs in folder, and the front end's admittance."""
    cell_weights, _ = weights(folder)
    line, _, updates = line_results(folder, vdd)
    pulses = {name: pulse_current(folder, name) for name in ("i_only", "q_only", "both_equal", "both_opposite")}
    admittance_log = (Path(folder) / "admittance.log").read_text(errors="replace")
    idle, on = admittance_ms(admittance_log, "port_mid"), admittance_ms(admittance_log, "port_on")
    front_end = admittance_ms((Path(folder) / "front_end.log").read_text(errors="replace"), "port_alone")

    # Unit 0's current per line-pair phasor on the bench, scaled to full scale, times the LO
    # path's line-pair phasor against lo_tx0.
    scale = FULL_SCALE / cell_weights[0] * 1e3
    transfer_i = pulses["i_only"][0] / pair_phasor(pulses["i_only"][1], "lo_ip", "lo_in")
    transfer_q = pulses["q_only"][0] / pair_phasor(pulses["q_only"][1], "lo_qp", "lo_qn")
    i_only, q_only = pulses["i_only"][0], pulses["q_only"][0]
    parameters = ModelParameters(
        weights=[float(weight) for weight in cell_weights], gain_cells=LOADED,
        gain_i=[scale * transfer_i * line[(loaded, 0)][0] for loaded in LOADED],
        gain_q=[scale * transfer_q * line[(loaded, 0)][1] for loaded in LOADED],
        negative_i=-line[(36, 1)][0] / line[(36, 0)][0], negative_q=-line[(36, 1)][1] / line[(36, 0)][1],
        summation_equal=pulses["both_equal"][0] / (i_only + q_only) - 1,
        summation_opposite=pulses["both_opposite"][0] / (i_only - q_only) - 1,
        admittance=idle, admittance_lsb=(on - idle) / float(np.sum(cell_weights)),
        update_q=updates["q"], update_i=updates["i"])
    return parameters, front_end


def core_phasors(folder, vdd):
    """Pin current phasors (mA, against lo_tx0) of the two codes of the whole-core run."""
    run = read_wrdata(Path(folder) / "core.txt", CORE_SAVED)
    time = run["time"]
    level = vdd / 2
    tx0 = crossings(time, run["v(lo_tx0)"], level, rising=True)
    result = []
    for strobe in strobes_after(run, "i", vdd, first_load=0.9e-9, name="v(xdut.strobe_i)"):
        starts = tx0[tx0 >= strobe + SETTLE]
        if not len(starts) or starts[0] + PERIOD > time[-1]:
            raise MeasurementError(f"the run ends before the window after the strobe at {strobe * 1e9:.2f} ns")
        current = phasor(time, run["i(vprobe_p)"] - run["i(vprobe_n)"], starts[0], PERIOD, 1)
        reference = phasor(time, run["v(lo_tx0)"], starts[0], PERIOD, 1)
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


def wideband_cancellation(folder, parameters_file, parameters, assumed_updates=None):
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
    return cancellation_db(port[:points], leak[:points]), code_i, code_q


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
            lines = [pool.submit(run, name, f"LO path and 36 cell drivers, {pairs[0][0]} then {pairs[1][0]} loaded",
                                 lines_deck(name, *pairs)) for name, pairs in STATES.items()]
            small = [pool.submit(run, "weights", "cell weights at the operating point", weights_deck()),
                     pool.submit(run, "admittance", "port admittance, array held", admittance_deck()),
                     pool.submit(run, "front_end", "port admittance of the front end alone", front_end_deck())]
            for future in lines:
                future.result()
            _, shapes, _ = line_results(folder, vdd)
            pulses = [pool.submit(run, name, f"one cell driver and unit 0, {name.replace('_', ' ')}",
                                  pulse_deck(name, *case)) for name, case in pulse_starts(shapes).items()]
            for future in small + pulses:
                future.result()

            # PARAMETERS AND CANCELLATION
            parameters, front_end = parameters_from(folder, vdd)
            parameters.comments = [f"Block runs of the model bench at corner {environment.corner or 'unnamed'}."]
            parameters_file = folder / "model.params"
            model_params.write(parameters_file, parameters)
            cancellation, code_i, code_q = wideband_cancellation(folder, parameters_file, parameters)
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
