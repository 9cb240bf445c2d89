"""The cancel_tone bench: leakage tone, calibration runs, nearest code, and the cancelled residual."""

import math
import sys
from pathlib import Path

from measure import ngspice
from measure.predistortion import Constellation
from measure.waveform import MeasurementError, phasor, read_wrdata, window_start

PERIOD = 1e-9
WINDOW_AFTER = 3.2e-9
STOP = "6n"
TONE_AMPLITUDE = "3m"
TONE_PHASE = 30
NAMES = ["v(outp_fe)", "v(outn_fe)", "v(lo_tx0)"]

# run name, signed I code, signed Q code
CALIBRATION = [("leakage", 0, 0), ("i_only", 1023, 0), ("q_only", 0, 1023), ("both", 1023, 1023)]

BODY = """.include {root}/benches/frontend.inc
.include {root}/benches/stimulus.inc
.include {root}/benches/core.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp={amplitude} tone_phase={phase}
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=20n
.param code_i={code_i} code_q={code_q} negative_i={negative_i} negative_q={negative_q}

* The cancelled residual lies within an LSB of the code grid, and at reltol 1e-3 the chosen code
* moved by one or two LSB and the figure by 5 dB, so this bench keeps 1e-4.
.options method=gear reltol=1e-4
.save v(outp_fe) v(outn_fe) v(lo_tx0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop} 0 5p
wrdata {name}.txt v(outp_fe) v(outn_fe) v(lo_tx0)
.endc
.end
"""


def deck(environment, title, name, code):
    """A deck that runs one signed code (code_i, code_q) and writes its receiver voltage to NAME.txt."""
    code_i, code_q = code
    body = BODY.format(root=ngspice.ROOT, amplitude=TONE_AMPLITUDE, phase=TONE_PHASE, code_i=abs(code_i),
                       code_q=abs(code_q), negative_i=int(code_i < 0), negative_q=int(code_q < 0), stop=STOP,
                       name=name)
    return environment.deck(title, body)


def receiver_phasor(folder, name, vdd):
    """Fundamental of the receiver voltage over two whole LO periods after start-up."""
    run = read_wrdata(Path(folder) / f"{name}.txt", NAMES)
    time = run["time"]
    start = window_start(time, run["v(lo_tx0)"], vdd / 2, WINDOW_AFTER)
    return phasor(time, run["v(outp_fe)"] - run["v(outn_fe)"], start, PERIOD, 2)


def cancellation_db(leakage, residual):
    if abs(residual) == 0:
        raise MeasurementError("the residual is exactly zero, which no simulation gives")
    return 20 * math.log10(abs(leakage) / abs(residual))


def refined_code(constellation, code, residual):
    """The code that moves the output by minus the residual, with the model as the slope.

    The first code leaves a residual because the calibration cannot see how the DAC's own output
    admittance, which changes with the code, shares the tone with the receiver load.
    """
    code_i, code_q = code
    sign_i, sign_q = (1 if code_i >= 0 else -1), (1 if code_q >= 0 else -1)
    predicted = constellation.output(abs(code_i), abs(code_q), sign_i, sign_q)
    return constellation.nearest(predicted - residual)


def main():
    try:
        environment = ngspice.Environment()
        folder = environment.folder
        # CALIBRATION
        ngspice.run_side_by_side(folder, [(name, deck(environment, f"cancel_tone: {name} calibration", name, code))
                                          for name, *code in CALIBRATION])
        measured = {name: receiver_phasor(folder, name, environment.vdd) for name, _, _ in CALIBRATION}
        leakage = measured["leakage"]
        constellation = Constellation(measured["i_only"] - leakage, measured["q_only"] - leakage,
                                      measured["both"] - leakage)

        # FIRST CODE
        first = constellation.nearest(-leakage)
        ngspice.run(folder, "first", deck(environment, "cancel_tone: nearest code", "first", first))
        first_residual = receiver_phasor(folder, "first", environment.vdd)

        # ONE CORRECTION FROM THE MEASURED RESIDUAL
        final = refined_code(constellation, first, first_residual)
        ngspice.run(folder, "cancelled", deck(environment, "cancel_tone: corrected code", "cancelled", final))
        residual = receiver_phasor(folder, "cancelled", environment.vdd)
    except MeasurementError as error:
        print(f"cancel_tone: {error}", file=sys.stderr)
        return 1
    print(f"leakage_mv = {abs(leakage) * 1e3:.6g}")
    print(f"first_code_i = {first[0]}")
    print(f"first_code_q = {first[1]}")
    print(f"first_cancellation_db = {cancellation_db(leakage, first_residual):.6g}")
    print(f"code_i = {final[0]}")
    print(f"code_q = {final[1]}")
    print(f"residual_mv = {abs(residual) * 1e3:.6g}")
    print(f"cancellation_db = {cancellation_db(leakage, residual):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
