"""The noise bench: hold the I+ state by a transient, then .op and .noise at 1.04 GHz.

ngspice has no periodic noise analysis, so the figure is an estimate from .noise in the held state.
"""

import re
import sys
from pathlib import Path

from measure import ngspice
from measure.waveform import MeasurementError

FREQUENCY = "1.04e9"
TAIL = 8e-3
CELLS = 36

# CLOCK STOP
# The clock stops in the middle of a ph0 pulse, with ck_p held high.
STOP_TIME = "3.6n"
STOP_LEVEL = 1

HOLD = """.include {root}/benches/frontend.inc
.include {root}/benches/stimulus.inc
.include {root}/benches/core.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop={stop} t_reset=0.30n t_load1=0.9n t_load2=20n
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

* The held state only seeds the operating point that .noise solves afresh, so the transient
* that reaches it may run loose. At reltol 1e-2 in place of 1e-3 it took a third less time and
* gave the same figure to five digits at all three corners.
.options reltol=1e-2

.control
set num_threads=1
set filetype=ascii
tran 5p 4.6n 4.59n 20p
write held.raw
.endc
.end
"""

NOISE = """.include {root}/benches/frontend.inc
.include {root}/benches/core.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

* ngspice has no .noise with the KLU solver; the [spice] options of signoff/mondra.toml choose
* Sparse for every deck.

* STATIC PINS
* The clock is held where the transient stopped it and reset is released. load stays at the level
* of its one change in the transient, so the two load registers agree and no strobe is open.
Vck_p ck_p_src 0 {clock_p}
Vck_n ck_n_src 0 {clock_n}
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50
Vreset reset_src 0 {{vdd}}
Rreset reset_src reset_n 1k
Vload load_src 0 {{vdd}}
Rload_pin load_src load 1k

* NOISE INPUT
* .noise needs an input source with an AC value; this one drives nothing but its own resistor.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* PORT CURRENT
* One volt per ampere of i(outp) - i(outn), for .noise to report.
Hport_p port_p 0 Vprobe_p 1
Hport_n port_n 0 Vprobe_n 1

.include held.nodeset

.control
set num_threads=1
op
let pin_ma = 1e3 * abs(i(vprobe_p) - i(vprobe_n))
echo "held_pin_ma = $&pin_ma"
{gates}
noise v(port_p, port_n) Vnoise_in lin 1 {frequency} {frequency}
setplot noise1
let in_pa = 1e12 * onoise_spectrum
echo "noise_in_pa = $&in_pa"
.endc
.end
"""


def read_last_point(path):
    """Node voltages at the last point of an ascii rawfile."""
    text = Path(path).read_text(errors="replace")
    match = re.search(r"No\. Variables:\s*(\d+).*?No\. Points:\s*(\d+).*?Variables:\s*\n(.*?)Values:\s*\n(.*)",
                      text, re.S)
    if not match:
        raise MeasurementError(f"{path} is not an ngspice ascii rawfile")
    count, points = int(match.group(1)), int(match.group(2))
    names = [line.split()[1] for line in match.group(3).strip().splitlines()]
    values = match.group(4).split()
    if len(names) != count or points < 1:
        raise MeasurementError(f"{path} has a garbled header")
    stride = count + 1
    if len(values) < stride * points:
        raise MeasurementError(f"{path} is cut short")
    last = values[stride * (points - 1) + 1: stride * points]
    return {name: float(value.split(",")[0]) for name, value in zip(names, last)}


def nodeset_lines(state):
    lines = []
    for name, value in state.items():
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        lines.append(f".nodeset v({node})={value:.6g}")
    if len(lines) < 100:
        raise MeasurementError("the held state has too few nodes")
    return "\n".join(lines) + "\n"


def gate_checks():
    """Echo lines reporting the lowest g_ip and the highest g_mid in the held state."""
    lines = [f"let gates_ip = vector({CELLS})", f"let gates_mid = vector({CELLS})"]
    for cell in range(CELLS):
        lines.append(f"let gates_ip[{cell}] = v(xdut.g_ip{cell})")
        lines.append(f"let gates_mid[{cell}] = v(xdut.g_mid{cell})")
    lines += ["let lowest_ip = vecmin(gates_ip)", "let highest_mid = vecmax(gates_mid)",
              'echo "lowest_ip = $&lowest_ip"', 'echo "highest_mid = $&highest_mid"']
    return "\n".join(lines)


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not found:
        raise MeasurementError(f"the noise run printed no {name}")
    return float(found[-1])


def main():
    stop, level = STOP_TIME, STOP_LEVEL
    try:
        environment = ngspice.Environment()
        folder = environment.folder
        ngspice.run(folder, "hold", environment.deck("noise: clock stopped to hold a phase",
                                                     HOLD.format(root=ngspice.ROOT, stop=stop)))
        (folder / "held.nodeset").write_text(nodeset_lines(read_last_point(folder / "held.raw")))
        vdd = environment.vdd
        log = ngspice.run(folder, "noise", environment.deck(
            "noise: held I+ state, .op and .noise",
            NOISE.format(root=ngspice.ROOT, clock_p=vdd * level, clock_n=vdd * (1 - level), gates=gate_checks(),
                         frequency=FREQUENCY)))
        pin_ma = printed(log, "held_pin_ma")
        lowest_ip = printed(log, "lowest_ip")
        highest_mid = printed(log, "highest_mid")
        noise = printed(log, "noise_in_pa")
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # GUARD
    # A state that is not I+ would let the noise leave as common mode, so it gives no figure.
    print(f"held_pin_ma = {pin_ma:.6g}")
    print(f"held_lowest_ip_v = {lowest_ip:.6g}")
    if lowest_ip < 0.95 * vdd or highest_mid > 0.05 * vdd or abs(pin_ma - TAIL * 1e3) > 0.01 * TAIL * 1e3:
        print("noise: the held state is not I+ at full scale, so no figure is given", file=sys.stderr)
        return 1
    print(f"in_pa = {noise:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
