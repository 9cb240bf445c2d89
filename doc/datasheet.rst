Mondra datasheet
================

Mondra is a 10-bit mixing current DAC on IHP SG13G2 for a low-band FDD transceiver. It builds a
replica of the transmitter leakage current in shunt with the receiver input, which virtually
shorts the transmit signal there, so the off-chip SAW duplexer can go. The carrier is 1.0 GHz,
the supply 1.2 V (1.08 to 1.32 V) and the temperature range -40 to 125 C.

The 8 mA tail is split into 31 thermometer units of 32 LSB and five binary cells of 16 to 1 LSB.
Each cell is a static tail under five hard-switched cascode switches, to outp and outn through
the I and Q phases and to the transformer center tap through MID. Every switch gate is a data bit
combined with one of four 25% LO phases at the same logic depth, so a cell serves I, Q or both.
The I and Q words are two sign-magnitude codes over a square set, with each magnitude up to
1023 LSB. With the 8 mA tail the LSB is 7.82 uA, and the ideal full-scale I-only fundamental at
the pins is 7.2 mA.

The core contains these blocks, all hand-written SPICE on sg13_lv devices except select.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - lo_divider
     - 2 GHz input buffer, divide-by-two and the four 25% phases
   * - lo_buffer
     - shared LO buffers up to the split between the transmit LO (lo_tx) and the DAC
   * - lo_driver
     - the DAC's last buffer with the sign swap, the load latch and register and the strobes
   * - sample_clock
     - lo_tx270 divided by 8 in custom logic, which gives clk_fs
   * - cell_driver
     - one per cell, an I and a Q data latch and the five gate drivers
   * - dac_array
     - the 36 cells, drawn and extracted
   * - tail_bias
     - mirror from iref, with an rppd and cap_cmim filter near 1 MHz
   * - select
     - synthesisable SystemVerilog, placed and routed by the kit's stock OpenROAD flow, which
       turns the baseband's words into the selection pins

The unit array is the only drawn analog block. Every whole-core figure is simulated with the
extracted array (capacitance only) inside the schematics of the other blocks, which carry
junction areas and estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 9 69

   * - Pin
     - Direction
     - Description
   * - ck_p, ck_n
     - in
     - 2 GHz differential clock, rail to rail, duty 50 ± 2.5%. The benches drive 50%, and
       every strobe wrote with 46.5 to 52.9% at the pins at tt, ss_cold, ff_hot and slow
       transistors at 1.08 V and 125 C (make strobe-sweep, crossed-corner note)
   * - reset_n
     - in
     - low holds the divider, the sample clock and lo_driver's load latch and register in reset,
       clears lo_driver's two sign latches, and resets select too
   * - iref
     - in
     - 100 uA reference into the tail mirror
   * - sel_i[35:0], sel_q[35:0]
     - in
     - cell selection from select, cells 0 to 30 the units and 31 to 35 the binary cells from
       16 LSB down
   * - sign_i, sign_q
     - in
     - signs of the I and Q words, high for negative
   * - load
     - in
     - level that select toggles once a sample, taken by lo_driver in a latch that closes as
       lo_tx270 rises, which opens the strobes once after each change
   * - clk_fs
     - out
     - 125 MHz sample clock of 50% duty, lo_tx270 divided by 8, still while reset_n is low
   * - outp, outn
     - out
     - differential current into the transformer secondary
   * - ct
     - inout
     - transformer center tap, the supply of the tails and the return of the MID switches
   * - tail_rtn
     - inout
     - common source of the tails, to ground through the package inductance
   * - lo_tx0, lo_tx90, lo_tx180, lo_tx270
     - out
     - shared 25% LO phases for the transmitter's last buffer
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground

select sits between the baseband and the core and has these ports:

.. list-table::
   :header-rows: 1
   :widths: 22 9 69

   * - Port
     - Direction
     - Description
   * - clk_fs
     - in
     - sample clock from the core
   * - reset_n
     - in
     - asynchronous reset, low drives every sel bit, both signs and load low
   * - word_i[10:0], word_q[10:0]
     - in
     - baseband words in two's complement, launched on clk_fs (-1024 is taken as -1023)
   * - sel_i[35:0], sel_q[35:0]
     - out
     - to the core's pins of the same name
   * - sign_i, sign_q
     - out
     - high for a negative word, low for zero
   * - load
     - out
     - toggles on every clk_fs edge out of reset

Operation
---------

**Reset.** While reset_n is low the divider holds its reset state, lo_driver's load latch and
register and its two sign latches are cleared, the sample clock is still, and select drives
every sel bit, both signs and load low. No strobe opens while reset_n is low, so every cell
keeps the word last loaded into its latches (at power-up, an unknown one) and keeps switching on
the LO phases that still run, with both signs positive. The first strobe after the release loads
select's word. The divider starts with ph0
when reset_n rises, so every run has the same LO phase. The sample clock arms at the first
lo_tx90 pulse after the release, which lies 500 ps away from any lo_tx270 edge, and clk_fs then
runs at fLO/8.

**Sample clock and select.** On each rising edge of clk_fs select registers the baseband's
words, decodes each magnitude m into units k < m/32 and binary cell 31 + j from bit 4 - j of m,
sets the signs and toggles load. Every output leaves straight from a register. The same cell may
be set in sel_i and sel_q at once and then carries both.

**Load and strobes.** lo_driver takes load in a latch that is open while lo_tx180 is high and closes
as lo_tx270 rises, and a register takes the latch's value one LO cycle later. The two differ from a
toggle until strobe_i has closed, and in that time strobe_q opens during ph0 and strobe_i during
ph90. The Q bits and sign act from the next ph90, the I bits and sign from the next ph180, so I
trails Q by 250 ps. A line may change its phase, and a data bit may reach its NAND, only while that
line is low, so a selection word can change at any time away from a strobe's closing edge and no
pulse is ever cut. Between toggles the strobes stay quiet, and the latches cost power once a sample.
The code_step bench changes both words and both signs through a toggle and checks every LO slot of
two cells (rows code_step_slots and code_step_pulses, and code_step_slots_hot and
code_step_pulses_hot at slow transistors, 1.08 V and 125 C). A toggle of load must reach the pin
after the clk_fs edge that launches it and within 0.41 ns of it, as select's SDC asks; the
strobe_write rows check the writes, stray strobes and the lead of armed on lo_tx0 with load at that
arrival, and 50 ps later, at slow transistors and 1.08 V, -40 and 125 C.

**Baseband.** The baseband drives Mondra with codes chosen by nearest-constellation-point
predistortion on the constellation of the real-number model. The model gives the output phasor
for any pair of words from parameters measured at the corner: the cell weights, the full-scale
I-only and Q-only phasors as functions of the number of loaded cells, a phase and gain for each
negative line pair, the summation term of a cell that carries both bits (for equal and for
opposite signs), the port admittance per connected LSB, and the update time of each rail after
the load toggle. Before the search, a short linear pre-filter advances each rail to the centre
of its own hold and undoes the hold's sinc droop. The model bench takes the parameters from short
block runs at the same corner, computes the ten-tone cancellation row, and compares the model
with a whole-core transient (rows model_agreement and model_complex_error). The real-number
model note gives its equations, the source of each parameter and its figures at each corner.

Results
-------

The table is written by ``tools/results_table.py`` from signoff's reports of one whole run, and
its first line names the run. A figure marked "schematic with the extracted array" comes from
transistors, with the drawn array extracted and every other block as a schematic. ngspice has no
periodic noise analysis, so the noise figure is an estimate from .noise in the held I+ state.
The single-tone rows are judged after one corrective step from the residual measured at the first
code, with the calibrated constellation as the slope. The calibration alone gave 37.8, 33.1 and
36.8 dB at tt, ss_cold and ff_hot in the same run (first_cancellation_db of cancel_tone).

.. include:: results.rst

The plots below are drawn by ``make plots`` from a whole run's folder, and each names its run in
its footer or title.

.. image:: fullscale_tt.png

The full-scale I-only run at tt: the pin current, the gates of unit 0 and its tail drain, whose
ringing after each handover is the excursion listed under what is open.

.. image:: quadrature_skew.png

Quadrature skew at the three corners and over the fixed-seed mismatch samples of the fullscale
bench, against the specification's 5 degrees. The row over mismatch is judged at tt. ``make
skew-mismatch`` adds six samples at ss_cold and at ff_hot, which ``make plots`` draws when
SKEW_RUNS names their folder.

.. image:: model_constellation.png

.. image:: residual_spectrum.png

The model's constellation at tt, and the ten-tone residual spectrum before and after
cancellation, from the model bench at tt.

Power
-----

The power row is judged at tt with the core at full scale, I only, and includes select's routed
power at 125 MS/s, which the flow reports for words toggling at random. The row of the core and
select's own row are in the results table, and their sum is the goal power_with_select of the
same run.

By block, the core took 25.43 mW at tt on the extracted array (``make power`` at 605e83a, before
the sample clock and the load toggle were added). The routed select took 1.30 mW at typical
(``signoff sim signoff/mondra.toml flow`` at b7ef82e), above its 1 mW in the budgets of the
architecture plan, which the stretch row select_power prints.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Block
     - Power at tt (mW)
   * - lo_divider
     - 0.87
   * - lo_buffer, shared
     - 1.03
   * - lo_driver with its six lines and two strobe lines
     - 6.93
   * - 36 cell drivers with the switch gates and gate wires
     - 7.05
   * - tail_bias and the 100 uA reference
     - 0.12
   * - Tails, from ct
     - 9.43
   * - Core (make power, 605e83a)
     - 25.43
   * - select, routed (flow bench, b7ef82e)
     - 1.30
   * - Sum
     - 26.73

Of select's 1.30 mW, the 75 registers take 0.77 mW and the clock tree 0.24 mW. The sample clock
is not in the breakdown above. Its four registers run from lo_tx270, and its share is in the
power row of the results table.

Port from 65 nm
---------------

The design follows the 65 nm canceller of the IEEE Journal of Solid-State Circuits paper on
active transmitter cancellation for FDD with a shared antenna interface (August 2017), Sections
II and III.B. These are the changes of the port, each with its reason.

**Carrier.** Mondra runs at 1.0 GHz, where the reference measured at 1.3 GHz and showed the residual
from 1 to 1.8 GHz (Section IV.A). At 1.0 GHz a 25% phase is 250 ps wide. The sg13_lv gates of
the LO path and the cell drivers have edges of 30 to 45 ps, so at higher carriers the edges take
too large a share of each pulse. The 1.8 GHz stretch row shows the limit: at ss_cold its 139 ps
phases do not reach full swing through the LO path (lo_tx0 peaks at 0.71 V), the switches never
turn on, and the row read 0.0 mA (the clean-clone CI run at 7b8adc8).

**Supply.** The core runs from 1.2 V, with 1.08 V at ss_cold, and ct follows vdd. The
reference's power analysis assumes a 1 V center tap (Section II.A). Here the noise and headroom
rows bind each other. Tail noise of 30 pA/rtHz at 125 C needs at least 0.26 V of overdrive, and
at -40 C the same tail runs at about two thirds of it while the switch gates reach only 1.08 V.
The tails are budgeted near 0.35 V of overdrive hot and the switches at about 0.14 V at ss_cold. A
unit tail is 40/2.5 um in four fingers, 100 um2 for 0.26% matching, and gives 80 mV more
headroom than a 26/4 um tail of the same current, which the 6 um minimum-length switches take.
The tail drain sits 75 mV above Vdsat at ss_cold.

**Edges against a 25% pulse.** The fundamental follows the width of each switch's drain current,
not of its gate pulse, so every edge on the way to a switch costs fundamental or makes the output
depend on the code. All five gate paths of a cell are two stages from the lines. MID is driven
from complement lines (lo_ib and lo_qb) made in lo_driver, so it hands over to a phase switch
near the top of the swing with less than 10 ps of overlap. The reference names MID skew against
the differential signals as a source of I/Q nonlinearity (Section III.B). A MID path one gate
deeper is a planted fault here, and it raised the release dip of the tail drain from 25 mV to
219 mV at tt (cell_pulse, clean-clone CI run at 7b8adc8, row at most 70 mV). The lines change
phase only while they are low, and the strobes follow the load toggle, for the same reason.

**Power.** Of the 28 mW, the tails take 9.43 mW from ct, and most of the rest goes into edges at
1 GHz. The switches therefore stay at minimum length, since their gate charge grows with L², and
went from 12 um to 6 um wide. Each fF on a gate wire costs about 0.21 mW over the 36 cells at full
scale, so the floorplan came before the sizes of the drivers. Standard cells stay off the LO
rate, because a flip-flop at 1 GHz costs about 32 uW at its clock pin alone. The core divides
lo_tx270 by 8 in custom logic, and select runs at 125 MS/s, where the reference fed its DAC
through 10 Gb/s links (Section III.B).

**Layout.** The unit array is drawn by a KLayout script and extracted, and every whole-core bench
simulates the extracted array. It is a grid of 3 by 11 slots in a ring of dummies, 289 by 99 um.

- An odd grid puts unit 0 at the centre and pairs the other 30 units point-symmetrically, in the
  order in which the code turns them on, so linear gradients cancel for every thermometer code.
  The binary cells together weigh one unit and share one slot, paired with a dummy.
- g_mid switches against every phase gate edge, so 3.5 fF of coupling to it would delay a cell's
  fundamental by about 6 degrees at ss_cold. It runs on Metal4 with Metal5 opened above it, and
  the phase wires run on Metal3 with mirror-image neighbours for each I wire and its Q twin.
- tail_rtn carries the whole 8 mA. It is two stacked planes (Metal5 and TopMetal1) fed from the
  centre, because a drop of 1 mV between two tails moves their currents apart by about 0.8% at
  ss_cold.

The array's own figures (DRC, LVS, unit mismatch, binary weights, the tail_rtn drop and the
coupling of g_mid) are in the second part of the results table.

.. image:: dac_array_layout.png

The unit array as drawn by ``make layout-plot``, with the tail_rtn planes hidden.

What is open
------------

Rows that are open in the results table stand in the pending list, which CI prints. Beyond them:

- The model stands 1.2 to 6% of full scale off the transistors at full scale and at (600, -400),
  against the project's 0.3% row model_complex_error, which stays in the pending list. Its
  parameters come from one-cell pulse runs, which do not see the cells switching together in
  the whole core (the real-number model note, with three recorded attempts).
- select's routed power is 1.30 mW against the plan's 1 mW share (stretch row select_power). The
  specification's power row counts the core and select together, and the goal power_with_select
  holds that sum to 28 mW.
- cancel_tone at tt read 62.8 dB before the sample clock and the load toggle, 50.4 dB with them
  (the sample clock note), 57.2 dB in the clean-clone run at 2104455, which added only node sets,
  60.7 dB in the clean-clone run at 5f6939c with the KLU solver, and 57.5 dB at 2b347f3 with
  Sparse again. The figure moves by several
  dB with the numerics, and at reltol 1e-3 it read 43.9 dB, so the
  bench keeps 1e-4.
- At ss_cold the first pulse of a line that a sign flip has just swapped can come out up to 15 ps
  narrow at half swing (the model's line run, doc/failures.rst). code_step counts a pulse as cut
  at 20 ps, so its rows do not see this.
- The whole-core operating point needs node sets for the sample clock's reset state, and without
  them some transients took three times as long (doc/failures.rst).
- The tail drain of unit 0 moves by 136, 116 and 122 mV at each handover at tt, ss_cold and
  ff_hot, against the 50 mV of the architecture plan (Operation), and its drain-current pulse is
  260, 247 and 252 ps wide against 250 ps (fullscale in the clean-clone CI run at 7b8adc8, and
  the same in ``signoff sim signoff/mondra.toml fullscale`` at 00c42e3). No row depends on either, but both
  cost fundamental and make the output depend on the code, which the model has to carry.
- The binary weights miss by up to 0.37 LSB at ss_cold, from the narrow-width effect of the small
  binary tails and switches (row at most 0.5 LSB, ``signoff run signoff/dac_array.toml`` at
  00c42e3).
- The 1.8 GHz stretch row is unmet at ss_cold, as above.
- The later work is a harmonic-rejection cell arrangement for the uncancelled third harmonic,
  then on-chip adaptation.
