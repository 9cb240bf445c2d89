# Mondra

Mondra is a 10-bit mixing current DAC on IHP SG13G2 for a low-band FDD transceiver. It builds a
replica of the transmitter leakage current in shunt with the receiver input, which virtually
shorts the transmit signal there so that the off-chip SAW duplexer can go. The carrier is
1.0 GHz, the supply 1.2 V (1.08 to 1.32 V) and the temperature range -40 to 125 C.

The DAC has 31 thermometer units of 32 LSB and five binary cells of 16 to 1 LSB, 8 mA of tail
current in all. Each cell is a static tail under five hard-switched cascode switches to outp,
outn (through the I and Q phases) and the transformer center tap (MID). Every switch gate is a
data bit combined with one of four 25% LO phases at the same logic depth, so a cell serves I, Q
or both. The I and Q words are independent sign-magnitude codes over a square set. select, in
SystemVerilog, registers the baseband's words on a 125 MHz sample clock that the core divides
from the LO, and toggles load once a sample.

```
ck_p, ck_n ─► lo_divider ─► lo_buffer ─┬─► lo_tx[3:0] ─► transmit last buffer (bench)
reset_n ───►  ÷2, 25%       shared     ├─► sample_clock ─► clk_fs, 125 MHz ─► select
                                       └─► lo_driver ─► lines, MID lines, strobes
word_i, word_q ─► select ─┬─► sign_i, sign_q, load (toggled) ─► lo_driver
                          └─► sel_i[35:0], sel_q[35:0] ─► cell_driver ×36 ─► switch gates
iref ─► tail_bias ─► vtail ─► dac_array ─► outp, outn, ct;  tail_rtn ─► 500 pH ─► ground
```

The circuit is hand-written SPICE on sg13_lv devices in `circuits/`, one block a file, with
the reason for each size beside its device. The unit array is drawn by a KLayout script,
`layout/dac_array.py`, and `make layout` builds its GDS. select is in `rtl/`, and the kit's stock
OpenROAD flow places and routes it (`make flow`). The real-number model of the DAC is in
`model/`. The datasheet in `doc/` gives the pins, the operation, the results and what
the port from 65 nm changed. The design notes in `doc/` are the layout of the unit array, power,
the selection logic, the sample clock and load toggle, the model, the crossed corners, run time, departures from the plan, design
failures and the design review.

## Results

The table is written by `tools/results_table.py` from signoff's reports of the run that its first
line names, and the same table is in the datasheet. Every whole-core bench simulates the drawn unit
array, extracted by Magic with capacitance only (`parasitics = "c"`), inside the schematics of the
LO path, the sample clock, the 36 cell drivers and the tail bias. ngspice has no periodic noise
analysis, so the noise figure is an estimate from .noise. The single-tone rows are judged after
one corrective step from the residual measured at the first code, with the calibrated
constellation as the slope. The calibration alone gave 37.8, 33.1 and 36.8 dB at tt, ss_cold and
ff_hot in the same run (first_cancellation_db of cancel_tone).

<!-- results table: written by tools/results_table.py, do not edit by hand -->
Run: clean-clone .ci/run (make test: signoff run on signoff/mondra.toml and signoff/dac_array.toml) at commit 297af83. `signoff run signoff/mondra.toml` ended SIGNOFF OPEN (report of 2026-12-22 05:57 UTC, signoff 1.6c). `signoff run signoff/dac_array.toml` ended SIGNOFF PASS (report of 2026-12-22 05:17 UTC, signoff 1.6c).

A corner marked n/a is not one at which the row is judged, and none marks a judged corner without a figure. Open rows are on the pending list.

`signoff/mondra.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status | Simulated |
|---|---|---|---|---|---|---|---|
| `fullscale_fundamental` | Full-scale I-only fundamental (mA) | at least 6 | 7.604 | 6.939 | 7.479 | met | schematic with the extracted array |
| `quadrature_skew` | Quadrature skew (deg) | within ±5 | 0.0188 | 0.03252 | -0.04241 | met | schematic with the extracted array |
| `unit_mismatch` | Unit current mismatch, sigma (%) | at most 0.5 | 0.262 (mean of 30 samples) | n/a | n/a | met | schematic with the extracted array |
| `output_resistance` | Parallel output resistance (Ohm) | at least 1000 | 7728 | 1.374e+04 | 6289 | met | schematic with the extracted array |
| `output_capacitance` | Parallel output capacitance (fF) | reported | 286.1 | 292.2 | 287.2 | stretch, measured on the schematic | schematic with the extracted array |
| `output_noise` | Output noise at 1.04 GHz, .noise estimate (pA/rtHz) | at most 30 | 22.35 | 21.22 | 23.18 | met | schematic with the extracted array |
| `power` | Power, full scale (mW) | at most 28 | 25.94 | n/a | n/a | met | schematic with the extracted array |
| `cancellation` | Ten-tone cancellation after predistortion (dB) | at least 45 | 67.38 | 66.32 | 67.22 | met | model |
| `cancellation_stretch` | Ten-tone cancellation, stretch (dB) | at least 50, stretch | 67.38 | 66.32 | 67.22 | stretch, met on the schematic | model |
| `carrier_1g8` | Fundamental at a 1.8 GHz carrier, stretch (mA) | at least 5, stretch | n/a | 5.78e-06 | n/a | stretch, missed on the schematic | schematic with the extracted array |
| `tone_cancellation_typical` | Single-tone cancellation at tt (dB) | at least 45 | 57.47 | n/a | n/a | met | schematic with the extracted array |
| `tone_cancellation` | Single-tone cancellation (dB) | at least 40 | 57.47 | 59.38 | 60.93 | met | schematic with the extracted array |
| `quadrature_skew_mismatch` | Quadrature skew over mismatch (deg) | within ±5 | -0.6998 to 0.5807 (6 samples) | n/a | n/a | met | schematic with the extracted array |
| `model_agreement` | Model against transistors, full-scale fundamental (dB) | within ±0.5 | 0.02592 | 0.138 | 0.1452 | met | model against the schematic with the extracted array |
| `logic_bench` | Selection logic testbench, failed checks | at most 0 | 0 | n/a | n/a | met | RTL around the model (Icarus) |
| `logic_reset` | Selection logic reset, unknown outputs | at most 0 | 0 | n/a | n/a | met | RTL around the model (Icarus) |
| `logic_setup_slack` | Selection logic setup slack (ns) | at least 0 | 0.05201 | n/a | n/a | met | routed select (OpenROAD) |
| `logic_hold_slack` | Selection logic hold slack (ns) | at least 0 | 0.1001 | n/a | n/a | met | routed select (OpenROAD) |
| `logic_route_violations` | Selection logic routing violations | at most 0 | 0 | n/a | n/a | met | routed select (OpenROAD) |
| `code_step_slots` | Word and sign change, wrong or missing slots, own row | at most 0 | 0 | 0 | 0 | met | schematic with the extracted array |
| `code_step_pulses` | Word and sign change, cut or merged pulses, own row | at most 0 | 0 | 0 | 0 | met | schematic with the extracted array |
| `code_step_slots_hot` | Word and sign change at ss, 1.08 V, 125 C, wrong or missing slots, own row | at most 0 | n/a | 0 | n/a | met | schematic with the extracted array |
| `code_step_pulses_hot` | Word and sign change at ss, 1.08 V, 125 C, cut or merged pulses, own row | at most 0 | n/a | 0 | n/a | met | schematic with the extracted array |
| `strobe_write_late_writes` | load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, latch states not written, own row | at most 0 | n/a | 0 to 0 | n/a | met | schematic |
| `strobe_write_late_strays` | load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, stray strobes, own row | at most 0 | n/a | 0 to 0 | n/a | met | schematic |
| `strobe_write_late_arm_lead` | load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, lead of armed on lo_tx0 (ps), own row | at least 50 | n/a | 116.2 to 128.4 | n/a | met | schematic |
| `strobe_write_margin_arm_lead` | load 50 ps past the SDC's arrival at ss, 1.08 V, -40 and 125 C, lead of armed on lo_tx0 (ps), own row | at least 0 | n/a | 48.04 to 81.24 | n/a | met | schematic |
| `cell_pulse_release_dip` | Release dip of unit 0's tail drain (mV), own row | at most 70 | 25.44 | 23.32 | 23.83 | met | schematic with the extracted array |
| `model_complex_error` | Model against transistors, complex error (%), own row | at most 0.3 | 0.5996 | 3.051 | 1.738 | open, missed | model against the schematic with the extracted array |
| `select_power` | Routed power of select at 125 MS/s (mW), own row | at most 1, stretch | 1.309 | n/a | n/a | stretch, missed | routed select (OpenROAD) |
| `power_with_select` | Power of the core and select, goal | at most 28 | 27.25 | n/a | n/a | met | formula spec.power + spec.select_power |

`signoff/dac_array.toml`:

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status | Simulated |
|---|---|---|---|---|---|---|---|
| `unit_mismatch` | Unit current mismatch, sigma (%) | at most 0.5 | 0.262 (mean of 30 samples) | n/a | n/a | met | extracted array |
| `tail_rtn_drop` | Worst tail_rtn drop between units (mV), own row | at most 0.1 | 0.0423 | 0.0423 | 0.0423 | met | extracted array |
| `binary_weights` | Binary weight error (LSB), own row | at most 0.5 | 0.02245 | 0.3728 | 0.3329 | met | extracted array |
| `mid_coupling` | Coupling of g_mid to its phase wires, stretch (fF), own row | at most 0.35, stretch | 0.1268 | 0.1268 | 0.1268 | stretch, met | extracted array |

Other checks of the same run:

| Configuration | Check | Status | Items |
|---|---|---|---|
| mondra | faults | pass | unit16_early: caught by spec:logic_bench: 12 (at most 0) at tt; mid_one_gate_deeper: caught by spec:cell_pulse_release_dip: 246.952 mV (at most 70) at ff_hot; 3 values from 135.53 to 246.95, 3 outside; noise_stop_ph90: the command exited with 2 and printed 'noise bench gave no figure' |
| dac_array | drc | pass | dac_array: no violation |
| dac_array | lvs | pass | dac_array: 216 devices and 186 ports match |
| dac_array | pex | pass | dac_array: 2735 fF and 0 resistors of wiring in build/signoff/dac_array/netlists/dac_array.spice |
| dac_array | faults | pass | binary_tail_as_neighbour: caught by spec:binary_weights: 1.3364 LSB (at most 0.5) at ff_hot; 3 values from 0.82937 to 1.3364, 3 outside; tail_rtn_end_feed: caught by spec:tail_rtn_drop: 0.1358 mV (at most 0.1) at tt; 3 values from 0.1358 to 0.1358, 3 outside |
<!-- end of results table -->

The quadrature skew over six mismatch samples at ss_cold and ff_hot, which the specification
does not ask for, was -1.64 to 1.19 and -0.64 to 0.53 degrees (`make skew-mismatch` at 605e83a,
and the same from its command at 00c42e3, both before the sample clock was added). The skew plot
below holds those samples beside the six at tt. The datasheet lists what is still open beyond
the pending rows.

![Full-scale I-only run at tt](doc/fullscale_tt.png)

![Quadrature skew over corners and mismatch samples](doc/quadrature_skew.png)

![The unit array](doc/dac_array_layout.png)

`make plots` draws these pictures and the model's constellation and residual spectrum from the
run folder of a whole run, and each names its run in its footer or title. It needs matplotlib
(`python3 -m pip install matplotlib`), which CI does not install.

Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Running

The project needs `signoff`, the sign-off command installed on the chip machines, together with
ngspice 45, KLayout with the kit's DRC deck, Magic, netgen, Icarus Verilog, the OpenROAD flow
scripts of the chip image and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off.

Set up, then run the main job, the whole circuit cancelling a leakage tone at the typical corner:

    python3 -m pip install -r requirements.txt
    make cancel

Run the tests (the measurement tests beside `signoff run` on both configurations, then the
pending list):

    make test

One bench at one corner is `make fullscale CORNER=ss_cold` and likewise for unit_match, rout,
noise, cancel_tone and carrier_1g8. `make layout` draws the array, `make power` gives the power
by block on the extracted array, `make skew-mismatch` runs the six skew samples at ss_cold and
ff_hot, `make blocks` runs the block testbenches in `benches/blocks/`, `make strobe-sweep` writes
one cell through the LO path at every crossing of process, supply and temperature, with load at
the end of select's window, 50 ps past it and as clk_fs rises, at clock duties of 45 to 55% and
over six mismatch samples (doc/crossings.rst), `make logic` and
`make flow` run select's testbench and its flow, and `make stimulus` rewrites the selection-pin
stimulus and the unit_match and binary_weights decks from `tools/gen_stimulus.py`. After a whole
run, `python3 tools/results_table.py` rewrites the results table here and in doc/results.rst.

## Run time

The clean-clone `.ci/run` at commit 297af83 passed in 43 min 8 s (2588 s) on this 8-core machine
with nothing else running; the specification aims at 30 minutes. The spec check of
signoff/mondra.toml took 2363 s and its three planted faults 213 s; signoff/dac_array.toml and the
120 measurement tests ran beside it. CPU time was not recorded. Against the run at 2b347f3 below,
it adds the four strobe_write runs, 5.3 to 6.5 minutes each from 25.6 to 32.5 minutes into the
spec check, and fullscale's mismatch sample 6, started at 19.2 minutes, took 20.1 minutes and
ended last at 39.3 minutes; cancel_tone's transients at tt took 19.9 minutes against 16.9. Every
figure of the results table other than the strobe_write rows, the flow's slacks, select's power and
the goal power_with_select was the same as at 2b347f3.

The clean-clone `.ci/run` at commit 2b347f3 passed in 37 min 19 s (2239 s) on this 8-core
machine with nothing else running. The spec check of
signoff/mondra.toml took 2075 s and its three planted faults 154 s; signoff/dac_array.toml and
the 120 measurement tests ran beside it. The run before it on record,
at 902f723, failed after 58 minutes: with the KLU solver the whole core's operating point fell
back to slow transients (doc/failures.rst, whole-core operating point with KLU). Every deck now
runs on Sparse. A second clean-clone run at 29bc9e1, which changed only documents, comments and
the pending row's reason, passed in 37 min 19 s again (2239 s; spec check 2088 s, faults 141 s)
with every figure of the results table the same; fullscale's mismatch samples 6 and 2 again took
18.3 and 15.1 minutes and ended last. A clean-clone run at 442bc85, a load latch that was then
left out, failed after 66 minutes (doc/failures.rst, a late load toggle lost at slow
transistors).

Start and length of each bench in the run at 2b347f3, from the file times of its run folders:

| Bench | Netlist | tt (min) | ss_cold (min) | ff_hot (min) | Started at (min) |
|---|---|---|---|---|---|
| cancel_tone, 6 transients, longest chain | extracted array | 16.9 | 16.0 | 16.3 | 6.0 to 6.8 |
| fullscale, nominal | extracted array | 5.9 | 8.3 | 5.8 | 0.0 |
| fullscale, 6 mismatch samples at tt | extracted array | 5.6 to 17.9 | | | 8.1 to 16.6 |
| rout | extracted array | 5.6 | 7.6 | 5.9 | 0.5 |
| model | extracted array | 4.0 | 5.6 | 7.4 | 2.7 to 5.8 |
| carrier_1g8 | extracted array | | 5.0 | | 5.9 |
| noise | extracted array | 1.6 | 2.2 | 1.2 | 0.5 to 2.2 |
| code_step | extracted array | 3.3 | 3.5, and 3.1 at 125 C | 3.2 | 17.7 to 21.0 |
| cell_pulse | extracted array | 0.6 | 0.6 | 0.6 | 22.1 to 22.4 |
| logic and flow | RTL and routed select | 0.0 and 1.8 | | | 16.8 |
| unit_match, 30 samples | extracted array | 0.1 each | | | 0.0 to 0.5 |
| Faults unit16_early, mid_one_gate_deeper and noise_stop_ph90 | extracted array | 2.6 in all | | | 34.6 |
| signoff/dac_array.toml, DRC, LVS, extraction, rows and faults | drawn array | 3.1 in all | | | 0 |

fullscale's mismatch sample 6 sets the length of the spec check: its two transients took 17.9
minutes against 5.6 to 8.6 for samples 1, 3, 4 and 5 (15.3 for sample 2), and it ran alone for
its last 10 minutes. Why it ran slow was not examined; Sparse's pivot order, which slowed single
whole-core decks of earlier runs (doc/failures.rst, slow whole-core transients), is the first
suspect.
