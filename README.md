# Mondra

Mondra is a 10-bit mixing current DAC on IHP SG13G2 for a low-band FDD transceiver. It builds a
replica of the transmitter leakage current in shunt with the receiver input, which virtually
shorts the transmit signal there so that the off-chip SAW duplexer can go. The carrier is
1.0 GHz, the supply 1.2 V (1.08 to 1.32 V) and the temperature range -40 to 125 C.

The DAC has 31 thermometer units of 32 LSB and five binary cells of 16 to 1 LSB, 8 mA of tail
current in all. Each cell is a static tail under five hard-switched cascode switches to outp,
outn (through the I and Q phases) and the transformer center tap (MID). Every switch gate is a
data bit combined with one of four 25% LO phases at the same logic depth, so a cell serves I, Q
or both. The I and Q words are independent sign-magnitude codes over a square set.

```
ck_p, ck_n ─► lo_divider ─► lo_buffer ─┬─► lo_tx[3:0] ─► transmit last buffer (bench)
reset_n ───►  ÷2, 25%       shared     └─► lo_driver ─► lines, MID lines, strobes
sign_i, sign_q, load ─────────────────────► (signs, retimed load)
sel_i[35:0], sel_q[35:0] ─► cell_driver ×36 ─► switch gates
iref ─► tail_bias ─► vtail ─► dac_array ─► outp, outn, ct;  tail_rtn ─► 500 pH ─► ground
```

The circuit is hand-written SPICE on sg13_lv devices in `circuits/`, one block a file, with
the reason for each size beside its device. The unit array is drawn by a KLayout script,
`layout/dac_array.py`, and `make layout` builds its GDS. The design notes are in `doc/`: the
layout in doc/layout.rst, power by block in doc/power.rst, the crossed corners in
doc/crossings.rst, run times in doc/run_time.rst, departures from the plan in
doc/departures.rst, design failures in doc/failures.rst, the review findings in
doc/design_review.rst, the sample clock and load toggle in doc/sample_clock.rst and the selection
logic in doc/select.rst.

## Results

The figures are from the clean-clone run of `.ci/run` at commit 7b8adc8 (`signoff run` on
signoff/mondra.toml and signoff/dac_array.toml). Every whole-core bench simulates the drawn unit
array, extracted by Magic with capacitance only (`parasitics = "c"`), inside the schematic of the
LO path, the 36 cell drivers and the tail bias. signoff labels such a run "schematic", since not
every block is drawn; the Netlist column below says which part is extracted. The skew at ss_cold
and ff_hot over mismatch comes from `make skew-mismatch` on the same circuits (commit 605e83a).

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Full-scale I-only fundamental, i(outp) - i(outn) (mA) | at least 6.0 | 7.57 | 7.30 | 7.41 | extracted array | met |
| Quadrature skew (deg) | within 5 | -0.20 | -0.16 | -0.15 | extracted array | met |
| Quadrature skew, 6 mismatch samples (deg) | within 5 (row at tt) | -0.69 to 0.73 | -1.64 to 1.19 | -0.64 to 0.53 | extracted array | met |
| Unit current mismatch, mean sigma of 30 samples (%) | at most 0.5 | 0.262 | | | extracted array | met |
| Parallel output resistance (ohm) | at least 1000 | 7581 | 8866 | 6284 | extracted array | met |
| Parallel output capacitance (fF) | reported | 287 | 291 | 288 | extracted array | stretch row |
| Output noise at 1.04 GHz, estimate from .noise (pA/rtHz) | at most 30 | 22.3 | 21.2 | 23.2 | extracted array | met |
| Power at tt, one load in eight cycles (mW) | at most 28 | 25.45 | | | extracted array | met |
| Single-tone cancellation (dB) | 45 at tt, 40 at each corner | 62.8 | 61.0 | 62.0 | extracted array | met |
| Single-tone cancellation, first pass before the corrective step (dB) | none | 43.5 | 34.5 | 36.7 | extracted array | printed |
| code_step, wrong or missing slots | 0 | 0 | 0 | 0 | extracted array | met |
| code_step, cut or merged pulses | 0 | 0 | 0 | 0 | extracted array | met |
| Release dip of one cell's tail drain (mV), own row | at most 70 | 25.4 | 23.6 | 23.8 | extracted array | met |
| 1.8 GHz carrier fundamental (mA) | 5.0 at ss_cold | | 0.0 | | extracted array | stretch, unmet |
| Wideband cancellation and model agreement (model) | 45 dB, 0.5 dB | | | | | model not built, pending |
| Selection logic bench, reset and flow rows | | | | | | not built, pending |

The drawn array on its own (signoff/dac_array.toml, SIGNOFF PASS in the same run):

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC errors, the kit's KLayout deck (no density or antenna rules) | 0 | 0 | | | met |
| LVS against circuits/dac_array.spice (Magic, netgen) | match | match | | | met |
| Unit current mismatch, mean sigma of 30 samples (%), the array's locked row | at most 0.5 | 0.262 | | | met |
| Binary weight error (LSB), own row | at most 0.5 | 0.022 | 0.373 | 0.333 | met |
| Worst tail_rtn drop between two units (mV), own row | at most 0.1 | 0.042 | | | met |
| Coupling of unit 0's g_mid wire to its phase wires (fF) | 0.35, stretch | 0.127 | | | met |

Three planted faults are caught in the same run: the noise bench refuses a clock stopped in ph90,
a MID path one gate deeper than the phase paths fails the release-dip row (219, 136 and 247 mV at
tt, ss_cold and ff_hot against at most 70), and tail_rtn fed from one end of the array fails the
drop row (0.136 mV against at most 0.1).

### Margins

Every binding transistor row is met at tt, ss_cold and ff_hot with more than 10% to its limit,
except power: 25.45 mW against 28 mW is 9.1%. That is by design, since the 28 mW row must also
carry the selection logic (budget 1 mW), which is not built yet; the core alone was brought below
the 26.5 mW that leaves room for it (doc/power.rst). The skew row is judged at tt; at ss_cold and
ff_hot its six samples keep more than 3.3 degrees of the 5 degrees.

### Open against the plan

- The tail drain of unit 0 moves by 136, 116 and 122 mV at each handover (fullscale,
  drain_excursion_mv), against the plan's 50 mV. No row depends on it, but it costs fundamental
  and makes the output depend on the code. doc/failures.rst (Tail drain excursion at the
  handovers) gives the causes traced: the common mode of the secondary ringing near 8 GHz, the
  Miller overshoot of the outgoing gate, and MID released early at the MID-to-phase handover.
- The drain-current pulse of unit 0 is 260, 247 and 252 ps wide, against the plan's 250 ps.
- The binary weights miss by up to 0.37 LSB at ss_cold (row at most 0.5 LSB), from the
  narrow-width effect of the small binary tails and switches (doc/failures.rst).
- The first-pass cancellation (the calibrated nearest code alone) is 43.5, 34.5 and 36.7 dB; the
  corrective step gives the row figure. The model must carry the errors behind the first pass.

![Full-scale I-only run at tt](doc/fullscale_tt.png)

The full-scale I-only run at tt from the clean-clone run at 7b8adc8, drawn by
`tools/plot_fullscale.py` (`make plots` after `make fullscale`): pin current, the gates of unit 0
and its tail drain, whose ringing is the excursion above.

![The unit array](doc/dac_array_layout.png)

Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints: the model,
its cancellation and agreement rows, the selection logic with its flow rows, and their two
planted faults.

## Running

The project needs `signoff`, the sign-off command installed on the chip machines, together with
ngspice 45, KLayout with the kit's DRC deck, Magic, netgen and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

Set up and run the main job, the whole circuit cancelling a leakage tone at the typical corner:

    python3 -m pip install -r requirements.txt && make cancel

Run the tests (the measurement tests beside `signoff run` on both configurations, then the
pending list):

    make test

One bench at one corner is `make fullscale CORNER=ss_cold` and likewise for unit_match, rout,
noise, cancel_tone and carrier_1g8. `make layout` draws the array, `make power` gives the power
by block on the extracted array, `make skew-mismatch` runs the six skew samples at ss_cold and
ff_hot, `make blocks` runs the block testbenches in `benches/blocks/`, and `make stimulus`
rewrites the selection-pin stimulus and the unit_match and binary_weights decks from
`tools/gen_stimulus.py`.

## Run time

The clean-clone `.ci/run` at commit ccf2e77 took 35 min 55 s on this 8-core machine with nothing
else running, against the 40 minutes of the issue and the 30 minutes that the specification aims
at, and passed with the same figures as the run at 7b8adc8 that the tables above come from. It
used 231 CPU-minutes: under half a minute of set-up, 32 min 15 s for the spec check of
signoff/mondra.toml with the measurement tests and signoff/dac_array.toml beside it, and 3 min 24 s
for its two planted faults, which run after it. The two runs before it took 41 min 43 s (703f8b3)
and 38 min 55 s (7b8adc8); doc/run_time.rst says what changed between them.

Wall time of each bench at each corner in the run at ccf2e77, from the file times of its folder.
Eight jobs shared the eight cores, and cancel_tone runs four simulations at once in its first
step, so a bench alone is faster (doc/run_time.rst has single-bench times).

| Bench | Netlist | tt (min) | ss_cold (min) | ff_hot (min) | Started at (min) |
|---|---|---|---|---|---|
| cancel_tone, 6 transients, longest chain | extracted array | 24.8 | 21.1 | 23.5 | 5.1 to 9.0 |
| fullscale, nominal | extracted array | 11.2 | 10.0 | 10.8 | 0.4 |
| fullscale, 6 mismatch samples at tt | extracted array | 6.7 to 11.8 | | | 10.3 to 22.1 |
| rout | extracted array | 10.9 | 7.8 | 11.5 | 1.2 |
| code_step | extracted array | 4.8 | 4.1 | 4.6 | 22.8 to 23.9 |
| carrier_1g8 | extracted array | | 2.6 | | 3.3 |
| noise | extracted array | 2.0 | 2.1 | 1.9 | 1.2 to 3.2 |
| cell_pulse | extracted array | 1.0 | 0.8 | 0.7 | 24.4 to 26.2 |
| unit_match, 30 samples | extracted array | 0.8 in all | | | 0.4 |
| Faults noise_stop_ph90 and mid_one_gate_deeper | extracted array | 3.4 in all | | | 32.6 |
| signoff/dac_array.toml, DRC, LVS, extraction, rows and fault | drawn array | 4.4 in all | | | 0 |

cancel_tone's chain of three transients at reltol 1e-4 sets the length of the spec check: it
ends last at every setting tried. What else could be cut, and what it would cost, is in
doc/run_time.rst.
