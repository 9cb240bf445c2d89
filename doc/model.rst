Real-number model
=================

The model (model/mondra_model.sv, module mondra_model) gives the carrier phasor of the core's
output as a Norton current into the port. It takes the core's selection pins, signs and load,
latches them at the moments at which the core's data latches do, and holds each code for a
whole sample. The model bench (``signoff sim signoff/mondra.toml model``) builds its parameters
from short block runs at the corner, runs the model in Icarus for the wideband cancellation,
and compares it with a whole-core transient at the same corner.

Equations
---------

With the latched cell bits c_k^I and c_k^Q, the measured weights w_k in LSB and the counts
n_I and n_Q of cells with each bit set, the model computes:

.. code-block:: text

   a = G_I(n_I)               for a positive I word,  -N_I * G_I(n_I) for a negative one
   b = G_Q(n_Q)               for a positive Q word,  -N_Q * G_Q(n_Q) for a negative one
   S = S_equal                when the signs are equal, S_opposite when they differ

   i_dac  = [ a * sum w_k c_k^I (1 - c_k^Q)
            + b * sum w_k c_k^Q (1 - c_k^I)
            + (1 + S) * (a + b) * sum w_k c_k^I c_k^Q ] / 1023

   Y_port = Y_0 + Y_lsb * sum w_k (c_k^I + c_k^Q) / 2
   v_port = (i_leak + i_dac) / Y_port

G_I and G_Q are the full-scale I-only and Q-only phasors in mA against lo_tx0, given at 0, 18 and
36 loaded cells and taken through the quadratic that passes the three points. A set bit connects
its cell to the output lines for half of the LO period, hence the factor 1/2 in Y_port. The port
admittance divides the leakage and the replica alike, so at a null the replica is exactly minus
the leakage whatever Y_port is. A zero word counts as positive.

A load toggle sends one strobe down each rail: the Q bits and sign_q are taken update_q after
the toggle and the I bits and sign_i update_i after it. The model stops with $fatal on an
unknown bit or sign at its update.

Parameters
----------

Every parameter comes from a block run of the model bench at the same corner, never from the
whole-core run that the model is compared with.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Source
   * - w_k (weight)
     - DC sweep of the array with its bias, each cell in turn on outp and the rest in MID; 32 times
       the cell's current over the mean unit current.
   * - G_I(n), G_Q(n)
     - The LO path (divider, shared buffers, lo_driver, sample_clock and the transmit branch) with
       36 real cell drivers on its lines, one line state after each load toggle: 36, 18 and 0
       cells with both bits set. Each line pair's phasor against lo_tx0 comes from the centres
       and widths of its pulses. It is scaled to full scale by the Norton current of unit 0 in
       the pulse bench (below) over the line-pair phasor of that bench.
   * - N_I, N_Q (negative)
     - The same LO path run, every cell with both bits, positive and then negative, as the ratio
       of the line-pair phasors.
   * - S_equal, S_opposite
     - The pulse bench: one cell driver switching unit 0 of the array with its bias, the outputs
       held at vct, the six lines replayed through 40 ohm from one recorded period of the full
       state (from one strobe to the next, where every line rests). For opposite signs the I
       lines come from the positive state and the Q lines from the negative one. S is the
       both-bit current over the sum of the I-only and the signed Q-only currents, less one.
   * - Y_0, Y_lsb (port_admittance)
     - AC run of the front end and the array at 1 GHz, every cell held in MID and every cell held
       on outp; Y_lsb is the difference over the 1023 LSB. The front end alone is run too, to
       turn the model's port voltage into a pin current for the comparison.
   * - update_q, update_i
     - The LO path run, at the toggle that flips both signs: the midpoint between the last old
       and the first new gate pulse of cell 0 on each rail, after the toggle. Every line phasor is
       taken against the fundamental of lo_tx0, as in the whole-core run.

The line run takes one state after each load toggle, the toggles whole LO periods apart: a start
state, then every cell with both bits positive, the same negative, cells 0 to 17 with both bits,
and every cell idle, each for two LO periods. The bits of a state change 0.5 ns after its toggle,
clear of the strobes at every corner, and each state is measured and recorded in its second
period. The bench stops if a state's bits change too near a strobe.

The pulse bench replays the recorded lines because the summation terms follow the handovers
between two lines of one cell, which moved by several picoseconds when the bench drove its lines
from copies of the last stage (doc/failures.rst).

Parameter file
--------------

The model reads the file named by ``+model_params=FILE``. Each line holds a key and its values,
and ``#`` starts a comment. The keys come in this order and each exactly once; anything else, a
missing line or a value that is not a finite number stops the model with $fatal, and the Python
reader (measure/model_params.py) raises in the same cases.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Line
     - Count
     - Values
   * - ``format mondra_model 1``
     - 1
     - file format and version
   * - ``weight K W``
     - 36
     - cell K from 0 to 35 in order, W in LSB, within (0, 64]
   * - ``gain_i N RE IM``
     - 3
     - loaded cells N, rising, and G_I in mA
   * - ``gain_q N RE IM``
     - 3
     - as gain_i, for G_Q
   * - ``negative_i RE IM``, ``negative_q RE IM``
     - 1 each
     - N_I and N_Q
   * - ``summation_equal RE IM``, ``summation_opposite RE IM``
     - 1 each
     - S_equal and S_opposite
   * - ``port_admittance RE IM``, ``port_admittance_lsb RE IM``
     - 1 each
     - Y_0 and Y_lsb in mS, as i(outp) - i(outn) over v(outp) - v(outn)
   * - ``update_q T``, ``update_i T``
     - 1 each
     - ps after the load toggle, within one 8 ns sample
   * - ``end``
     - 1
     -

tests/cases/model_ideal.params is an ideal DAC in this format, and each bench run leaves its own
file as model.params in its run folder.

Predistortion and residual
--------------------------

The leakage is ten tones at 1, 3, 5, 7 and 9 MHz on both sides of the carrier, their phases
drawn from a fixed seed (2017) for the draw nearest 6 dB of PAPR, with a peak of 90% of the
largest amplitude that the model's full-scale square reaches at every phase. It repeats every
1 us, which is 125 samples at 125 MS/s.

The target (minus the leakage at each load toggle) is split into I and Q rails along the
half-scale phasors. Each rail is read later by its own advance, (update + 4 ns) / 8 ns samples,
through a six-tap Lagrange interpolator, so it stands for the centre of its own hold, and then
passes a three-tap inverse-sinc filter (-1/24, 1 + 1/12, -1/24) against the hold's droop. The
nearest code in the square set is then found with the model's own constellation: a few Newton
steps on the linear inverse, then an exhaustive search, signs included, of 25 by 25 codes around
that point.

The codes go through the SystemVerilog model (model/model_testbench.sv), one load toggle every
8 ns, with the leakage applied as a Norton current on a grid of 8 ps. The testbench also runs an
idle copy of the model for the leakage alone. Cancellation is the ratio of the in-band powers
(within 10 MHz of the carrier) of the leakage alone and of the residual, over one whole period.

Comparison with the transistors
-------------------------------

The bench runs the whole core (mondra with the front end) from reset, with full-scale I-only
loaded at 0.9 ns and (600, -400) at 2.9 ns, and takes the pin current's fundamental over one LO
period from 0.8 ns after each code's strobe_i, against lo_tx0 of the same window. The model's pin
current is its port voltage times the admittance of the front end alone. model_agreement is the
full-scale magnitude ratio in dB, and model_complex_error the worse of the two complex
differences in % of the full-scale magnitude. (600, -400) shares 400 LSB between the words with
opposite signs, so it exercises S_opposite, N_Q and the line loading at 20 and 13 cells.

Each run writes constellation.csv (the model's Norton current every 62 LSB of the square set)
and residual_spectrum.csv (leakage and residual in dBV a 1 MHz bin within 100 MHz) into its
folder. tools/plot_model.py makes doc/model_constellation.png and doc/residual_spectrum.png
from them.

Results
-------

Each figure below comes from ``signoff sim signoff/mondra.toml model --corner CORNER`` with
MONDRA_NGSPICE_JOBS=3, on the schematic cells and the drawn array (parasitics c), at commit
92092f3. Cancellation comes from the model; the other figures compare the model with the
whole-core transistor run of the same bench.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - cancellation_db (dB), model
     - 67.4
     - 65.5
     - 66.2
     - cancellation, at least 45; stretch 50; met
   * - fullscale_error_db (dB), model against transistors
     - +0.10
     - +0.49
     - +0.28
     - model_agreement, within 0.5; met
   * - complex_error_pct (%), model against transistors
     - 1.23
     - 6.02
     - 3.42
     - model_complex_error, at most 0.3; missed
   * - at full scale I-only (%)
     - 1.23
     - 6.02
     - 3.42
     -
   * - at (600, -400) (%)
     - 0.75
     - 4.75
     - 1.38
     -
   * - full-scale pin current, transistors (mA)
     - 7.445
     - 6.587
     - 7.396
     -
   * - full-scale pin current, model (mA)
     - 7.528
     - 6.970
     - 7.642
     -
   * - update_q, update_i (ps after the toggle)
     - 1285, 1536
     - 1595, 1843
     - 1138, 1390
     -
   * - largest code of the ten-tone search (LSB)
     - 770
     - 916
     - 914
     -

Cancellation meets its row and the stretch at every corner, and the full-scale magnitude agrees
within the model_agreement row, at ss_cold by only 0.01 dB. The complex error misses its 0.3% row
at every corner, and the row stays open with the figures above. At tt the model stands above the
transistors by nearly one common factor, 1.1% and 0.3 degrees at both codes. At ss_cold one unit
in the pulse bench, scaled to 1023 LSB, gives 6.86 mA against the core's 6.59 mA.

The clean-clone CI runs read the complex error as 1.74, 3.21 and 2.13% at tt, ss_cold and ff_hot
with the Sparse solver (2104455), and 0.71, 3.21 and 3.47% with KLU (5f6939c; at tt 0.41% at full
scale and 0.71% at (600, -400)). The same circuit moved by about a percent at tt and ff_hot
with the solver alone, so the numerical error of the comparison is itself of the order of the
row. The row stays open.

doc/model_constellation.png and doc/residual_spectrum.png are plotted from the tt run of the
clean-clone CI run at 5f6939c.

Attempts on the complex error
-----------------------------

All at tt. The whole-core figure itself moved when the sample clock's reset state was given as a
node set (commit b73de3e): the full-scale pin current went from 7.618 to 7.446 mA. Attempts 1
and 2 were compared with the earlier core figure.

.. list-table::
   :header-rows: 1
   :widths: 14 50 12 12 12

   * - Run
     - Change
     - Full scale (%)
     - (600, -400) (%)
     - Row (%)
   * - 46bcbba
     - first complete run; pulse-bench lines from copies of the last stage, 246 ps wide
     - 0.78
     - 2.20
     - 2.20
   * - attempt 1, d0db887
     - pulse bench replays one recorded period of each of the six lines
     - 1.50
     - 0.37
     - 1.50
   * - attempt 2, df77047
     - sample clock on the LO path of the line run, lo_tx0 taken by its fundamental
     - 1.32
     - 0.50
     - 1.32
   * - attempt 3, c97fdd2
     - line states with one-bit cells for the one-bit pulse cases (the core's lo_qb was 10 ps
       wider than in the full state at full-scale I-only, and its gate pulses 3 ps wider than
       the bench's)
     - 2.74
     - 0.70
     - 2.74
   * - 6daf5a8
     - attempt 2's pulse cases again, line states two LO periods apart; at ss_cold this read
       7.69%, with the first pulse of a swapped line cut
     - 0.81
     - 0.98
     - 0.98
   * - 92092f3 (final)
     - attempt 2's pulse cases, line states two LO periods apart and taken in their second
       period, whole-core windows 0.8 ns after the strobe
     - 1.23
     - 0.75
     - 1.23

Attempt 1 ran on the working tree of d0db887 with a tighter PWL tolerance (1 mV in place of
5 mV); d0db887 also replaced the PWL sources by behavioural ones, which moved unit 0's current by
0.09% and 0.13 degrees. Attempt 3 moved the one-bit currents by 1.7% the wrong way, so the pulse
benches went back to the full state.

What remains is larger than any single term measured on the blocks. With the port
driven at the full-scale port voltage (0.19 V), one switching unit departs from the model's static
port admittance by about 0.2% of its current, and the term in the conjugate of the port voltage,
which the model has no place for, is about 0.2% of full scale at (600, -400). Unit 15 and unit 30
gave the same current as unit 0 within 0.01%, and unit 30 was 0.7 degrees later. Benches that
drove the other cells from copies of unit 0's gates drew 8.9 mA of tail current in place of 8 mA,
so they were not used. The rest must come from cells switching together in the whole core (tail return, bias
and gate-wire coupling), which no one-unit bench sees.

CPU and wall time
-----------------

The bench runs at most three ngspice processes at once, one thread each, capped by
MONDRA_NGSPICE_JOBS. The whole-core run (6.5 ns) and the line run (11.6 ns, five states) take
most of it; the four pulse benches take about 12 s each and the model in Icarus about 10 s.
signoff gives the bench 20 minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - tt
     - ss_cold
     - ff_hot
   * - CPU (min), user and system of the bench and its children
     - 9.0
     - 9.1
     - 9.0
   * - Wall (min), three jobs
     - 4.8
     - 4.6
     - 4.8

These were measured with /usr/bin/time around ``signoff sim`` on a machine that two other
sessions shared; the same tt bench took 8.5 CPU-minutes in a run at commit 6daf5a8, whose line
run was 1 ns shorter.

Tests
-----

tests/test_model.py runs on synthetic input (pytest, about a minute with Icarus):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Checks
   * - test_port_admittance_leaves_the_null_in_place
     - With 2% more port admittance at full scale, the code whose replica is minus the leakage
       still gives exactly minus the leakage and a zero residual in the SV model (DR-16).
   * - test_one_summation_term_misses_opposite_signs
     - With S_equal and S_opposite apart, a search that knows only S_equal misses the
       (600, -400) point by more than 2 LSB (DR-18).
   * - test_late_i_rail_needs_its_own_advance
     - An I rail 250 ps after the Q rail gives about 66 dB with its own advance, about 46 dB with
       one advance for both rails, and about 41 dB with the I rail placed 250 ps early (DR-19).
   * - test_known_tone_gives_its_cancellation, test_model_path_reads_a_known_tone
     - A tone of known phase and amplitude gives its cancellation within 0.1 dB, on arrays and
       through the SV model.
   * - test_garbled_file_*, test_missing_file_*
     - A garbled, short or missing parameter file fails in Python and stops the model.
   * - test_rails_update_at_their_own_times, test_model_follows_its_equations
     - The model holds each code for a whole sample, and moves Q and I at their own update times
       after the toggle (the sample hold and the I-to-Q delay); its outputs follow the equations.
