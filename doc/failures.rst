Design failures
===============

Each failure met while building the first whole circuit, with its cause and the fix or the
reason it is still open.

Tail current moved with the corner
----------------------------------

The first tail_bias was a plain diode, 1:2.5 to a unit tail. The array carried 8.11 mA at tt,
7.94 mA at ss_cold and 8.16 mA at ff_hot, because the diode sat at its gate voltage while the
tail drains move with the switch threshold (0.37 V cold, 0.76 V hot). The noise bench needs the
pins within 1% of 8 mA. A replica switch at the unit switch's current density now sits in the
diode branch, so the diode drain follows the tail drains. The array carries 7.98, 8.02 and
7.95 mA at tt, ss_cold and ff_hot (operating point of dac_array and tail_bias alone).

Pins floating in long subcircuit calls
--------------------------------------

In a subcircuit call with about a hundred nodes, ngspice replaced a node named vdd by the value
of the parameter vdd, so every cell past the first few lost its MID gate drive and the array
carried 6.2 mA. Bench nodes are now never named after a parameter (vdd_pin, vct_pin).

Parameter expressions without pi
--------------------------------

ngspice's parameter expressions have no constant pi, and the front end stopped with an
expression error. The expressions now carry 2 pi as a number.

Noise analysis without an AC input
----------------------------------

The first noise run named the reference source as the noise input, and ngspice aborted the
analysis because that source had no AC value. A dedicated source with an AC value of 1 now
serves as the input. It drives only its own resistor.

Tail drain excursion at the handovers
-------------------------------------

The cell driver drove each 12 um switch gate with 40 to 45 ps edges, and the tail drain of unit 0
moved by 132, 120 and 162 mV at tt, ss_cold and ff_hot against the 50 mV of the plan (fullscale,
57e0d77). The drain rises while the phase gate and MID are both high, by about 0.3 of the switch
overdrive, and falls when their crossing is low and neither switch carries the tail. The whole
array does this at once, so the tail return rings after each handover. With the 6 um switches
and the new cell driver it moves by 120, 157 and 128 mV (fullscale, a303e7e). A smaller switch
has less overlap charge but more overdrive, so the rise while both are on is larger. At ss_cold
MID turns on about 75 ps before the phase gate falls, and the drain rises by 110 mV there. A
later MID release lowers the dip after each turn-on but costs code_step margin at ss_cold, where
about 20 ps are left. With the drawn and extracted array it moves by 136, 116 and 122 mV
(fullscale at tt, ss_cold and ff_hot, extracted array).

Three diagnostic runs on a copy of the fullscale deck at tt, with the extracted array, traced
where the rest comes from; the copy is not kept:

* The tail return is not the cause. tail_rtn itself moves by 23 mV, vtail follows it within
  2.6 mV, and with 1 pH in place of the 500 pH return the drain still moves by 137.6 mV.
* The ringing between handovers is the common mode of the secondary: its leakage inductance
  (0.5 nH) against about 0.9 pF of output capacitance rings near 8 GHz, 200 mV on outp and outn,
  and reaches the tail drains through the conducting switch. With outp and outn held to ct by
  50 pF (a diagnosis only) the drain moves by 99 mV.
* One cell alone (cell_pulse, extracted array, tt) moves by 105 mV. The outgoing gate overshoots
  through its Miller capacitance (g_ip to 1.26 V as the NAND output rises slowly, g_mid to 1.24 V
  as mid_b rises), and the drain follows it as a source follower. At the handover from MID to a
  phase, MID is released before the phase gate is high (their crossing is near 0.95 V), which
  gives a dip of about 50 mV.

A size search of the cell driver against these two causes was started and not finished, so no
change to the cell driver came of it. The excursion stays above the plan's 50 mV and is printed
by fullscale at every corner; the release dip of one cell has its own row (cell_pulse, at most
70 mV). No locked row depends on the excursion, but it costs fundamental and makes the output
depend on the code, which the model will have to carry.

MID lags in one-bit cells at ss_cold
------------------------------------

At ss_cold the code_step bench found g_mid still above half swing 80 ps after the centre of the
slot of a cell that has only one bit set, in 18 of 82 checked slots, and two phase pulses more
than 20 ps off the median width (code_step, ss_cold, 57e0d77). There were three causes, all fixed:

* lo_ib and lo_qb fell 14 ps (tt) to 19 ps (ss_cold) after the phase line that they follow,
  because the pull-up of lo_driver's MID NAND was weaker than the mux path. It is 9.5 um now, and
  the MID lines fall 8 ps (tt) and 9 ps (ss_cold) after the phase line (lo_path block testbench,
  a303e7e). What is left comes from the heavier MID lines (260 against 220 fF) on the same last
  buffer, and the cell driver's MID timing is sized with it.
* In a Q-only cell the OAI22 pull-down connected mid_b to its shared stack node as mid_b rose, so
  MID was released about 20 ps later than in an I-only cell at ss_cold. This also made the Q-only
  fundamental lag, and it was most of the 3.85 degrees of quadrature skew at ss_cold. The pull-down
  is now two separate pairs, and both kinds of cell release MID at the same time. The skew at
  ss_cold is -0.13 degrees (fullscale, ss_cold, a303e7e).
* The static PMOS of the series pull-up is four times the line device, so the pair acts as
  nearly one device.

The new cell driver releases MID 175 to 184 ps after its line falls at ss_cold in the whole core,
against the 205 ps at which code_step samples the slot (code_step, ss_cold, a303e7e).

LO driver power
---------------

lo_driver took 9.6 mW at tt in its first block testbench against 2.5 mW in its budget. Six
lines of 300 fF cost 3.5 mW alone, because lo_ib and lo_qb toggle twice in each LO cycle, and
the last stage that gives 30 ps edges into them costs most of the rest. Its last stage was
sized down for 270 fF lines, and the power row was met at tt at 27.9 mW (fullscale bench,
57e0d77), with no margin left for the select logic's budgeted 1 mW. With 8 fF on every gate wire
it would have been 28.7 mW. The smaller switches let the cell drivers' line inputs shrink to
3.8 fF (phase) and 5 fF (MID), so the lines are 220 and 260 fF, and lo_driver's last buffer went
to 0.7 of its size. lo_driver now takes 6.61 mW and the core 25.4 mW (doc/power.rst).

LO lines died at ss_cold
------------------------

In the whole circuit at ss_cold, lo_ip and lo_in stopped after the first cycle, so no cell
conducted and the rout bench read no port current. The block testbench of lo_driver had passed
at ss_cold with ideal 25 ps input edges, but in the core the shared buffer drove 90 fF and
narrowed its pulses to 233 ps, and the first stage of lo_last (3.8/7.5 um into 49 um of gate)
rose so slowly that the narrowed pulse never crossed it. The shared buffer's last stage went
to 7/14 um, the input inverters of lo_driver to 6/14 um and the first stage of lo_last to
7.6/15 um. The lo_path block testbench (divider, buffer and driver together, lines loaded with
270 fF) now gives 248 ps lines at ss_cold and 256 ps at tt.

MID stayed partly on at ss_cold
-------------------------------

The code_step bench at ss_cold found g_mid at 0.7 to 0.9 V while the phase gate of a one-bit
cell was high, so MID shared the cell's current. The MID driver's pull-down was 0.9 um, skewed
for a trailing fall, and at ss_cold it could not reach ground inside a 250 ps slot. It is now
2.4 um. In the cell_driver testbench this also widened the drain-current pulse from 225 to
231 ps at tt and from 211 to 219 ps at ss_cold.

Measurement windows before the slow corner settled
--------------------------------------------------

The first rout run at ss_cold gave a negative port conductance. Its first window started at 2.92
ns, while the new bits reached the switches only at about 2.75 ns and the output was still rising.
Every window now starts at the first lo_tx0 edge after 3.2 ns (3.71 ns at tt, 3.92 ns at ss_cold),
and the runs are 1 ns longer.

First-pass tone cancellation
----------------------------

The first cancel_tone run at tt gave 33.9 dB against 45 dB. Separate runs at tt without the
tone showed three errors of about 1% each. The calibration with the tone present carries the
change of the DAC's own output admittance between the idle and full-scale codes (1.1 degrees).
Half scale sits 0.7 degrees off the full-scale line, from code-dependent line loading. A
negative Q word is 0.5 degrees off the mirror of the positive one. The bench now measures the
residual at the first code and takes one corrective step with the calibrated constellation as
the slope, which is what the receiver's adaptation loop will do in use. The first-pass figure
is still printed (first_cancellation_db). In the CI run the step took tt from 34.0 to 53.4 dB,
ss_cold from 30.9 to 52.7 dB and ff_hot from 38.8 to 61.7 dB.

A unit operating point that settled wrong
-----------------------------------------

The first CI run read a unit mismatch of 7.5%. In one of its thirty samples the operating point
for unit 28 settled with 5.2 mA in that unit after gmin stepping, and that sample's sigma was
219% while the other 29 lay between 0.12% and 0.21%. The unit_match bench now starts the bias
nodes at the diode voltage with node sets, and the same 30 samples give a mean of 0.17%
(make unit_match at tt).

The 1.8 GHz carrier at the slow corner
--------------------------------------

At ss_cold with a 3.6 GHz clock the 139 ps phases do not reach full swing through the LO path
(lo_tx0 peaks at 0.71 V), so the switches never turn on and the stretch row reads no
fundamental (carrier_1g8 bench at ss_cold). This is a stretch row and gates nothing. It stays
open.

Strobes short of full swing at ss_cold
--------------------------------------

The first faster data latch had pass gates and a strobe inverter twice as wide, and the strobe
lines grew to about 300 fF. At ss_cold strobe_q then peaked at 0.95 V, and cell 20 kept its Q bit
when code B cleared it, in five slots (code_step, ss_cold, an uncommitted revision between 6bfab24
and ddb2056). The last strobe stage in lo_driver is now 20/42 um with its two earlier stages
scaled, and both strobes reach full swing (lo_path block testbench with 330 fF strobe lines).

First slot after a load at ss_cold
----------------------------------

With MID released on time, code_step at ss_cold still found one bad slot and two short pulses, all
in the first slot after a load that sets a cell's I bit (code_step, ss_cold, an uncommitted
revision between 6bfab24 and ddb2056). The latch wrote data_i first and data_ib one inverter
later, 212 ps after strobe_i rose, while the ph180 slot starts about 208 ps after it. The MID
pull-up needs data_ib. The latch now writes both rails at once from the bit pin and a local
complement, so data_ib settles 93 ps after strobe_i. A newly set bit also left the inner node of
the other MID pull-down pair discharged, and mid_b had to charge it in that slot, 15 ps later than
in the next one. A 0.5 um PMOS now holds the node of the disabled pair at vdd. The first MID
release after a load is now 184 ps after its line at ss_cold and the next ones 175 to 178 ps
(code_step, ss_cold, a303e7e).

Binary cells short of their weights
-----------------------------------

The 4, 2 and 1 LSB cells were first exact fractions of a unit finger, single fingers of 5, 2.5
and 1.25 um at the unit's 2.5 um length. The narrow-width effect made them 11%, 19% and 22% short
at tt (3.55, 1.63 and 0.78 LSB), so the binary cells gave 29.94 LSB in place of 31 (operating
point of the schematic at commit 5e90f10 with tail_bias, each cell steered to outp in turn).
Every major carry, such as code 31 to 32, therefore stepped by about 2 LSB, a DNL of 1 LSB at
each thermometer boundary. No row covered the binary weights.

The three fingers are now widened at the same length until each gives its weight at tt, and the
16 and 8 LSB cells stay exact unit fingers. Once the tails carried their full current, the 4 and
2 LSB switches at 4/32 and 2/32 of a unit switch held the tail drain 29 and 38 mV below the
unit's (schematic operating point at tt), so they were widened as well. The 1 LSB switch is already
wider than its share and holds the unit's voltage.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tail, before (um)
     - Tail, now (um)
     - Switch, before (um)
     - Switch, now (um)
   * - 4 LSB
     - 5
     - 5.53
     - 0.75
     - 0.95
   * - 2 LSB
     - 2.5
     - 3.005
     - 0.375
     - 0.52
   * - 1 LSB
     - 1.25
     - 1.59
     - 0.25
     - 0.25

The binary_weights bench steers every unit to outn and each binary cell in turn to outp, and
takes one LSB as a 32nd of the units' mean current. Its row holds the larger of the error of the
sum against 31 LSB and the error of each weight to 0.5 LSB at every corner, on the extracted
array. The weights below are from ``signoff run signoff/dac_array.toml -j 2 --out
build/sim/array`` at commit 587a66e.

.. list-table::
   :header-rows: 1

   * - Corner
     - 16
     - 8
     - 4
     - 2
     - 1
     - Sum
     - binary_error_lsb
   * - tt
     - 16.00
     - 7.98
     - 4.00
     - 2.00
     - 1.00
     - 30.98
     - 0.022
   * - ss_cold
     - 16.00
     - 7.96
     - 3.88
     - 1.88
     - 0.90
     - 30.63
     - 0.373
   * - ff_hot
     - 16.00
     - 7.99
     - 4.12
     - 2.13
     - 1.10
     - 31.33
     - 0.333

The correction holds at tt only. The narrow cells are 3 to 10% short at ss_cold and as much long
at ff_hot, the 1 LSB cell most, so the step at a major carry is off by 0.37 LSB at ss_cold and
0.33 LSB at ff_hot. Cells built from unit-width fingers in series (two, four and eight of them)
would have no narrow finger at all, but the fourteen fingers do not fit the slot.

Narrow fingers in the binary switches
-------------------------------------

The first drawing of the binary slot placed every poly and strip extension at a pitch of
l + 0.38 um. The kit's nmos PCell gives fingers under 0.3 um (the 1 LSB switches, 0.25 um) a
0.3 um contact pad and a 0.57 um pitch, so the extensions of the 1 LSB group missed its fingers
and the kit's DRC deck reported GatPoly spacing, contact and Metal1 area errors. The script now
reads every strip, finger and active edge back from the PCell it placed.

Output lines loaded unevenly
----------------------------

With the lines in the order outp, outn, ct at 0.45 um spacing, the extracted array had 107 fF
between outp and outn, and the gate pads and wires next to outp coupled 64 fF into it against
27 fF into outn. The lines are now ct, outp, outn at 0.8 um spacing, so the gate pads face ct, and
outp and outn carry 258 fF each with 27 fF from the gate wiring (signoff extract
signoff/dac_array.toml, commit e3a8254).

The end-feed slip inside the plan's drop limit
----------------------------------------------

The planted fault that feeds tail_rtn from one end gave 0.17 mV on the first planes, within the
plan's 0.2 mV, so the row could not catch it. The planes stayed as drawn, and the project's own
row was tightened to 0.1 mV (see the departures).

Clock stop inside the I strobe
------------------------------

To shorten the noise bench, its clock stop was tried one LO cycle earlier (2.6 ns, held to
3.1 ns). At ss_cold strobe_i is open from 2.52 to 2.75 ns, so the stop fell inside the I strobe.
The held state carried no pin current there, and the bench gave no figure.
The stop stays at 3.6 ns and the hold at 4.6 ns (doc/run_time.rst).

Summation terms from bench lines that were too narrow
-----------------------------------------------------

The first pulse bench of the model drove its lines through copies of the last LO stage from
ideal pulses 250 ps wide. Its lines came out 246 ps wide at half swing, against 253 to 254 ps on
the LO path with 36 cell drivers, so the handovers of a cell with both bits overlapped less than
in the core. The summation term for opposite signs read +0.9 - 1.7j % where the whole core needed
about -3.1 - 1.7j %, and the model missed the (600, -400) code by 2.2% of full scale at tt
(signoff sim signoff/mondra.toml model --corner tt, commit 46bcbba). The pulse bench now replays
one recorded period of each of the six lines, which brought that code to 0.37%.

Line states changed inside a strobe
-----------------------------------

The first line run with four states spaced its load toggles 1.5 ns apart. lo_driver registers
load on lo_tx270, so the latency from the toggle to strobe_q alternated between 1.13 and 0.62 ns,
and the bits of the second state changed while its strobe_q was open. The bench's own check
stopped the run. The toggles are now whole LO periods apart, so every state meets the same
latency. At 0.85 ns after a toggle the bits still changed as strobe_i of the last state shut at
ss_cold (2.75 ns). At 1.0 ns they arrived only 130 ps before strobe_q opened at tt, and the first
pulse of each Q line that the sign flip swapped came out 7 to 12 ps narrow, which moved the
measured N_Q by 1.8% (commit 3c68d3c). The states after the start now last two LO periods, and
the bits change 0.5 ns after each toggle, at least 0.3 ns clear of both strobes at every corner.
Even so, at ss_cold the first pulse of a line that a sign flip swapped was still up to 15 ps
narrow at half swing (commit 6daf5a8), so every state is now measured and recorded in its second
period.

LO path without the sample clock
--------------------------------

The model's line run was written before the sample clock joined the core, and its LO path had no
load for clk_fs on lo_tx. With sample_clock in place the line pulses at full scale were 2 ps
narrower and 1.3 degrees later against lo_tx0 (tt), which the model must carry because the core
has the same load. The line run now includes sample_clock and the 10 fF clk_fs load.

Line run without an operating point at ss_cold
----------------------------------------------

With the sample clock on its LO path, the model's line run found no operating point at ss_cold:
gmin stepping, source stepping and the transient operating point all failed (signoff sim
signoff/mondra.toml model --corner ss_cold, commit 92791f4). The same deck's operating point
alone converged only by source stepping. A node set of the sample clock's reset state (run, the
four ring outputs and clk_fs low, hold_b high) lets it converge at once, and the whole-core run
of the bench takes the same node set.

Data latches left at zero by the first strobes of the line run
--------------------------------------------------------------

At ss_cold the model's line run loaded its first state at the first strobes after reset, and
cell 0 gave no gate pulse until the strobes of the next toggle, so the bench found no Q pulse
before the sign-flip strobe (signoff sim signoff/mondra.toml model --corner ss_cold, commit
1151f71). The whole core loaded its first code at the same strobes in the same run. The line run
now spends its first toggle on a start state and measures from the second.

Model above the core at ss_cold
-------------------------------

At ss_cold the whole core's full-scale I-only current is 6.59 mA, while unit 0 in the pulse bench,
scaled to 1023 LSB, gives 6.86 mA and the model 6.97 mA at the pins (signoff sim
signoff/mondra.toml model --corner ss_cold, commit 92092f3). At tt the same gap is 0.8%. The
pulse bench holds the outputs at vct, and one unit switches alone, so it sees neither the port
swing on a tail drain that has little headroom at ss_cold nor the cells switching together on
the tail return. The model's linear port cannot carry a compression, and the gap stays open on
the complex error row (doc/model.rst).

load behind the clock tree
--------------------------

In the first flow run of select, the register that launches load sat behind the balanced clock
tree like the other 74. At the slow corner the tree took 0.52 ns and load reached its pin at
0.95 ns, against a window that ends at 0.65 ns, so the core would have taken the toggle one LO
cycle later at the slow corner than at the fast one. The flow now clocks that register straight
from the clk_fs pin after the tree is built and places load beside clk_fs, which gives 0.49 ns
(doc/select.rst).

Sample clock without an operating point at ss_cold
--------------------------------------------------

The first sample clock cleared its four registers from the arming latch (run) and not from
reset_n. At ss_cold neither gmin nor source stepping found an operating point, and the transient's
own operating point failed too, with or without the rest of the LO path. The twisted ring closes a
loop through the feed gate, and with the clears hanging on a latch the solver had no fixed level
to start from. The registers are now cleared by reset_n directly, and the latch only holds the
feed gate at zero, which keeps the ring all zeros until it is armed. The operating point then
converges at every corner and crossing tried without stepping.

First lo_tx270 edge missed at ss_cold
-------------------------------------

With the operating point fixed, the sample clock bench gave clk_fs 1.2 ns after the first
lo_tx270 edge at ss_cold instead of 0.2 ns. The arming path from lo_tx90 (arming gate, latch, feed
gate, first master) took 455 ps of the 496 ps to that edge, and the master's delayed copy then
reached the slave too late in the lo_tx270 high time, so the ring started one LO cycle late. The
arming gate, the latch's pull-down, the feed gate's pull-up and the masters' pull-downs were
widened, which brings the master's delayed copy to 45 ps before the edge and the first rise to
within 2 ps of the others (doc/sample_clock.rst).

strobe_q lost at ss_cold with the ring on lo_tx270
--------------------------------------------------

The first sample clock drove its four register clocks straight from lo_tx270, with dummy copies
on the other phases, which put 16 um of gate on every shared LO node. code_step at ss_cold then
gave 20 wrong slots and 2 odd pulses: the first strobe_q was 109 ps wide instead of about 230 ps.
The lo_path block bench showed the mechanism. The load register's output reaches the strobe gate
only about 50 ps before lo_tx0 rises at ss_cold, the gate's three-transistor stack then discharges
strobe_q_b slowly, and 20 ps more on the phase edges left strobe_q at 0.66 V. The ring now takes
its clock through one small inverter on lo_tx270 (3 um of gate) and two more, and lo_path with the
sample clock gives a 214 ps strobe_q at full swing against 228 ps without it (29ea37c).

Whole-core operating point at the mercy of netlist details
----------------------------------------------------------

With the sample clock in the core, the operating point of the whole core converged at ss_cold in
one revision and failed in the next (29ea37c, code_step at ss_cold), although the change only
turned three dummy NMOS stacks into plain gates. At tt and ff_hot it needed source stepping.
The lo_path block bench failed the same way at ss_cold, and there `rshunt` alone fixed it with
every figure unchanged at tt and ff_hot. In reset, each register stack has nodes between two off
transistors, and the sample clock and the two load registers add about twenty of them. The
whole-core decks now run with `rshunt=1e12` in the [spice] options of signoff/mondra.toml, and the
lo_path bench has it in its own options.

Slow whole-core transients
--------------------------

With the sample clock in the core, the first clean-clone run of this landing (commit 8abb6ba) was
stopped after 40 minutes with cancel_tone's Q-only calibration at one corner and two of the six
fullscale mismatch samples still running, at 16 to 21 CPU-minutes each against about 6 for their
neighbours. Their operating point had failed both gmin methods and come from source stepping.
The same Q-only deck at tt, with the sample clock's reset state given as node sets, found its
operating point by gmin stepping and ran in 206 s against 690 s, with the same output phasor to
0.013% (ngspice on the deck of ``signoff sim signoff/mondra.toml cancel_tone --corner tt`` at
reltol 1e-3). The node sets are now in the generated core include of every whole-core deck. The
fullscale deck's Q-only transient at tt was still slow with them in one trial beside the CI run,
so the cause was not removed.

The next clean-clone run (2104455) passed in 49 minutes. From the file times of its run folders,
fullscale's nominal run at tt took 24.6 minutes against 8.7 and 8.9 at ss_cold and ff_hot, its
mismatch samples 2 to 4 took 20 to 24 minutes against 6 for samples 5 and 6, and code_step took
15.7 minutes at tt against 4.5 and 4.1 at the other corners, in the same part of the run.

Cause: the solver's pivot order, not the circuit. The code_step deck of that run at tt, run again
alone by ngspice with ``rusage all``, took 940 s against 296 s at ss_cold, with the same 2001
time points, no rejected points and 6789 transient iterations. Its LU factorisation took 611 s
of them: the matrix had 232443 fill-in entries against 26769 for the same deck without the node
sets (350 s). Sparse, ngspice's default solver here, orders the matrix from its values when it
first factors it, in the operating point, and keeps that order while the pivots stay large. The
node sets led the operating point to another state of the core's latches (every cell driver's
latch low and in MID, and the lo_driver's Q sign latch, which nothing resets, balanced at
0.60 V on both sides), and that state gave the poor order. A profile of the slow run showed 60%
of its time in the sparse elimination loop. Which starting states give a poor order can't be
told in advance, so removing the node sets would only move the problem to other decks.

Fix: the [spice] options choose KLU, which orders the matrix from its structure alone. The same
deck took 219 s with the node sets (7695 fill-in entries) and 244 s without. ngspice has no
.noise with KLU, and the noise bench's hold deck found its operating point slowly with it (17
minutes at ff_hot in the clean-clone run of 7cc9a33), so both noise decks set Sparse again; the
figures were 22.3453 and 23.1835 pA/rtHz at tt and ff_hot, as before. The balanced sign latch
lasts only until the first strobe_q after reset writes it, as the cell drivers' latches do until
the first strobes; in silicon any of these power-up states settles to one side at once.
Sparse came back once reset cleared the sign latches (whole-core operating point with KLU,
below).

strobe_q a runt at slow transistors, 1.08 V and 125 C
-----------------------------------------------------

lo_driver took load in a register clocked by lo_tx270, and each strobe gate was a stack of three
transistors that ANDed its phase with the XOR of that register and a second one. At slow
transistors, 1.08 V and 125 C the register's output reached half swing about 207 ps after its
clock edge, some 50 ps before lo_tx0 rose, and strobe_q after every rising toggle was a runt. The
strobe_write testbench at ss_hot on 7a65c71 gave strobe_q 130 and 129 ps wide at half swing with
peaks of 0.79 and 0.78 V after the two rising toggles, against 197 ps and 0.98 V after the falling
one, and the Q latch of the cell kept its old bit both times. code_step at ss_cold with
``--at temp=125`` gave 13 wrong or missing slots on the same commit. The locked corners take slow
transistors only at -40 C, where the register is faster and the strobe still wrote.

Cause: the register's clock-to-output against the 250 ps from lo_tx270 to lo_tx0. A falling
toggle reached the gate through the register's slave node, one inverter earlier, so only every
other word was lost.

Fix (4347abd): load is taken by a latch that is open while lo_tx180 is high. It closes as
lo_tx270 rises, so it samples at the same instant as the register did and select's load window
is unchanged, but a toggle passes as soon as the latch opens or, if it comes later, as soon as it
arrives, inside ph180. A register on lo_tx180 rising takes the latch one cycle later, and their
XOR (armed) settles in ph180 or ph270 and feeds both strobe gates, which are NANDs of the phase
and armed with equal edges. The strobe drivers were widened for the 400 fF of each strobe line.
strobe_write at ss_hot now gives strobes of 236 to 240 ps that reach 1.08 V, and every write
takes; make strobe-sweep runs the same bench over the crossings (doc/crossings.rst).

Sign swap cut by the faster strobe gate
---------------------------------------

The first NAND strobe gate opened the sign latches 34 ps earlier at ss_cold. The sel that rises,
written through the nmos pass gates, led the one that falls by 30 ps, and for that time neither
pmos of the multiplexer held its output, which stopped 120 mV short of vdd. The first pulse after
a sign swap then came 5.5 ps early, and the lo_driver testbench read a swap width error of 6.7 ps
against its 3 ps. The rising rail of each sign latch is now written through wide pmos and the
falling rail through narrow nmos, with stronger sign buffers and sel inverters, so the falling sel
leads by 20 ps and both pmos of each multiplexer conduct through the swap. The errors are at most
0.8 ps at tt, ss_cold, ff_hot and ss_hot.

Tail current kicked by a balanced operating point
-------------------------------------------------

With the NAND strobe gates, fullscale read 13.46 mA and 33.6 mW at tt. Its operating point had
both sign latches balanced at 0.58 V and every cell's latch set, so every phase line was low
through reset, no switch conducted and the tail drains fell to 0 V. When the LO started, the
drains pulled vtail up through the tail gates' overlap capacitance, and the bias filter, near
1 MHz, holds such a step far longer than a run. Node sets on the latches did not move the
operating point. Initial conditions on the two sign latches in the whole-core decks (4347abd)
mended that run, but ngspice's op, which takes no initial conditions, still balanced them: at tt
with 1 Gohm shunts both latches sat at 0.58 V and vct gave 0.04 uA, and in mismatch sample 2 the
Q latch alone balanced and vct gave 2.78 mA in place of 7.97.

Cause: nothing set the sign latches, and a latch that nothing sets can rest balanced wherever the
solver finds it. A balanced latch holds both lines of its pair low, and a cell whose bit is set
then has no switch on and no MID.

Fix: reset_n clears both sign latches through an nmos on each latch_b node, three times as wide
as the hold pass it overrides, and the decks carry no initial conditions. The lo_driver testbench
loads both signs high and asserts reset again; the latches clear in 71 to 139 ps at ff_hot, tt,
ss_cold and ss_hot. The cells' latches keep their state in reset, and with both signs set each
cell conducts through MID or through the line that is high.

Whole-core operating point with KLU
-----------------------------------

The clean-clone run of 902f723 failed after 58 minutes: cancel_tone at tt stopped with
"Transient op failed", model at tt ran past its 20 minutes and fullscale's mismatch sample 2 past
its 40. In those decks KLU's operating point failed dynamic gmin, true gmin and source stepping,
and ngspice fell back to its transient operating point (a transient of 10 us by default), which
ran for minutes or failed.
With the sign latches reset it still did. In ``signoff sim signoff/mondra.toml fullscale --corner
tt`` (nominal and six samples, two transients each), the first operating point fell back in two
decks and needed source stepping in two, and in the other five the second one fell back and
failed.

Cause: the solver. During the gmin steps KLU reported singular matrices at nodes that changed
from one try to the next (a tail drain, a gate line, a latch node, the noise node of a switch
driver). The same seven decks with Sparse found every operating point at the first, dynamic gmin
stepping; the op alone took 15 to 46 s. 1 Gohm shunts in place of 1 Tohm helped KLU in some decks
but not in mismatch sample 6, whose fallback ran past 400 s.

Fix: the [spice] options choose Sparse again. code_step at tt, with its 125 C rows, took 434 s
with Sparse against 406 s with KLU, both while the fourteen fullscale decks of the comparison
shared the eight cores. KLU had been chosen for Sparse's poor pivot order from an operating point
with a balanced sign latch (slow whole-core transients, above), which the reset now rules out.
Other slow decks remain: in the clean-clone run at 2b347f3 fullscale's mismatch sample 6 took
17.9 minutes against 5.6 to 8.6 for four of the other samples, and why was not examined.

A late load toggle lost at slow transistors
-------------------------------------------

select's SDC let load reach the core's pin up to 0.49 ns after clk_fs, 0.82 ns after lo_tx270
rises at ss_cold. strobe_write with its toggles at that arrival (``signoff sim
signoff/mondra.toml strobe_write`` on 745c0e8) gave, at ss_cold and at slow transistors, 1.08 V
and 125 C, strobes one LO cycle late after both rising toggles (armed 677 and 848 ps after lo_tx0
rose) and 4 stray strobes; the falling toggle led by 124 and 129 ps, and tt and ff_hot passed
(265 and 322 ps). The chip as routed takes load 0.37 ns after clk_fs and was not affected.

Cause: the load latch's setup in the LO path. Its storage node is pulled down through two 2 um
nmos from a pin behind 1 kohm, and its output inverter drives the arming XOR, the register's delay
stage and the keeper. In a trial run at ss_cold the node reached half swing 96 ps after the pin,
but the output had not risen when lo_tx180 fell, and the keeper, driven from that output, pulled
the node back; the latch settled only when it opened again a cycle later. A rising toggle then
takes two more gates to reach armed. The latch's own bench clocks it with a 25 ps edge, where
lo_tx180 falls in 121 ps (10 to 90%, same trial run), and allowed 150 ps for an arming gate that
took about 240 ps, so the SDC's 170 ps of setup came from a figure that the LO path does not give.

Attempts on the circuit, in trial runs of strobe_write with the other 35 cell drivers as
capacitors at ss_cold and at 125 C:

1. armed as one OAI22 gate of both rails of the latch and the register, so that a rising toggle
   arms through the storage node: the rising toggles still opened their strobes a cycle late.
   The storage node, with the gate's load, reached half swing 10 ps later, and the keeper
   restored it.
2. With that gate, 4 um nmos and 6 um pmos in the latch's input stack and a 3 um nmos in its
   output inverter: both toggles armed 163 to 262 ps ahead at 0.49 ns, but 30 ps later the rising
   toggle slipped again. At 0.52 ns the storage node fell to 0.31 V as the clock fell, came back
   to 0.5 V and sat there until the latch opened again 600 ps later.
3. The same, with the latch's clock through two small inverters, so that it closed 55 to 115 ps
   after lo_tx270 rose (442bc85). In the LO path this held: make strobe-sweep on 442bc85, stopped
   after 37 of its 67 runs, gave leads of 120 to 345 ps at 0.49 ns at the thirteen crossings and
   58 ps at 0.59 ns at ss_cold. But ``signoff sim signoff/mondra.toml model --corner tt`` gave a
   model_complex_error of 0.600% on 745c0e8 and 0.663% on 442bc85, and 0.579% and 0.638% with the
   operating point started by gmin steps (noopiter) on both, a tenth or more worse on a listed
   miss, so the change was left out. The clean-clone run of 442bc85 also failed for two other
   reasons:
   Sparse's pivot order from the new operating point made the whole-core decks at ss_cold two to
   three times slower (fill-in 237882 against 58326 entries for fullscale's first transient), so
   the model bench ran past its 20 minutes, and the noise bench's operating point at ff_hot needed
   110 Newton iterations, past ngspice's default of 100, and the gmin steps that followed flipped
   cell 0's I latch and the I sign latch.

Fix: the circuit is as it was, and select's SDC takes the setup that the LO path gives. At slow
transistors, 1.08 V and 125 C, the slowest crossing, a rising toggle 0.41, 0.44 and 0.46 ns after
clk_fs armed 116, 93 and 48 ps ahead of lo_tx0 (128, 112 and 81 ps at ss_cold), so the circuit
keeps 50 ps of lead up to about 215 ps before the lo_tx270 edge. The SDC takes 250 ps, and load
must now reach the pin within 0.41 ns of clk_fs. strobe_write is a signoff bench, with rows at
that arrival and 50 ps later, at ss_cold, -40 and 125 C.
