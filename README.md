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
the reason for each size beside its device. The
design notes are in `doc/`.

## Results

Figures are from a clean-clone run of `.ci/run` (`signoff run signoff/mondra.toml`) on the
schematic with junction areas and estimated wire loads. No block is drawn yet, so no figure is
from an extracted layout. The unit mismatch comes from `make unit_match` after the node-set fix
in doc/failures.rst, because that CI run read 7.5% from one failed operating point.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Full-scale I-only fundamental, i(outp) - i(outn) (mA) | at least 6.0 | 7.39 | 6.80 | 7.08 | met |
| Quadrature skew (deg) | within 5 | 1.54 | 3.85 | 1.06 | met |
| Quadrature skew, 6 mismatch samples at tt (deg) | within 5 | 0.93 to 2.73 | | | met |
| Unit current mismatch, mean sigma of 30 samples (%) | at most 0.5 | 0.17 | | | met |
| Parallel output resistance (ohm) | at least 1000 | 5652 | 6396 | 4345 | met |
| Parallel output capacitance (fF) | reported | 246 | 254 | 246 | stretch row |
| Output noise at 1.04 GHz, estimate from .noise (pA/rtHz) | at most 30 | 19.6 | 19.2 | 20.1 | met |
| Power at tt, one load in eight cycles (mW) | at most 28 | 27.9 | | | met |
| Single-tone cancellation (dB) | 45 at tt, 40 at each corner | 53.4 | 52.7 | 61.7 | met |
| Single-tone cancellation, first pass before the corrective step (dB) | none | 34.0 | 30.9 | 38.8 | printed |
| Wideband cancellation and model agreement (model) | 45 dB, 0.5 dB | | | | model not built, pending |
| 1.8 GHz carrier fundamental (mA) | 5.0 at ss_cold | | 0.0 | | stretch, unmet |
| code_step, wrong or missing slots | 0 | 0 | 18 | 0 | open at ss_cold, pending |
| code_step, cut or merged pulses | 0 | 0 | 2 | 0 | open at ss_cold, pending |
| Selection logic bench, reset and flow rows | | | | | not built, pending |

The fullscale bench also prints the drain-current width of unit 0 (254, 228 and 247 ps) and
the excursion of its tail drain (132, 120 and 162 mV), against the plan's 250 ps and 50 mV.

![Full-scale I-only run at tt](doc/fullscale_tt.png)

Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Running

The project needs `signoff`, the sign-off command installed on the chip machines, together with
ngspice 45 and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off.

Set up and run the main job, the whole circuit cancelling a leakage tone at the typical corner:

    python3 -m pip install -r requirements.txt && make cancel

Run the tests (the measurement tests, then `signoff run` on every configuration, then the
pending list):

    make test

One bench at one corner is `make fullscale CORNER=ss_cold` and likewise for unit_match, rout,
noise, cancel_tone and carrier_1g8. `make blocks` runs the block testbenches in
`benches/blocks/`, and `make stimulus` rewrites the selection-pin stimulus and the unit_match
deck from `tools/gen_stimulus.py`.

## Run time

One 6 ns transient of the whole core (2,263 MOSFETs) at tt took 4 min 51 s of wall time on one
core, with six other simulations sharing the 8-core machine (`make timing`). A bench at one
corner takes 10 to 13 minutes for fullscale and code_step, 5 to 7 for rout and noise, and 30 to
55 for cancel_tone, which runs six transients in turn. The whole clean-clone `.ci/run` took
67 minutes on 8 cores (55 for the spec check, 9 for the planted fault), well over the 30 minutes
that CI aims at. cancel_tone at ff_hot is the longest single run.
