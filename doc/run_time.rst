Run time
========

signoff runs the benches of every corner side by side, so the wall time of the spec check is set
by the total CPU time of all transients and by the longest chain of transients in one bench at one
corner. The clean-clone CI run before this change took 67 minutes on 8 cores, 55 of them for the
spec check and 9 for the planted noise fault, which runs after it. Its longest chain was
cancel_tone, six 6 ns transients one after another at each corner.

Solver
------

Every simulation now runs gear at reltol 1e-3, set once in the [spice] options of
signoff/mondra.toml. The decks no longer carry their own copy, except two:

- cancel_tone keeps reltol 1e-4. Its final residual lies within an LSB of the code grid, so a
  small change in the calibration moves the chosen code by one or two LSB and the figure by
  several dB. At reltol 1e-3 it read 58.5 dB at tt (53.4 dB at 1e-4) and 50.0 dB at ss_cold
  (52.7 dB), both more than a tenth of the margin away.
- rout keeps reltol 1e-4. Its resistance comes from the small change of the port phasors between
  the two loads, and at reltol 1e-3 it read 4733 ohm at ff_hot against 4345 ohm, which is more
  than a tenth of the margin (334 ohm).

A larger largest step on the fullscale deck at tt (10 ps and 20 ps in place of 5 ps) was tried.
Neither was faster at reltol 1e-3, and the power moved by 0.05 and 0.07 mW, so the step stays at
5 ps.

Sparse is the solver of every deck, set in the [spice] options. KLU was the solver of every deck
but the noise bench's two from 7cc9a33 until its operating points of the whole core failed in the
clean-clone run of 902f723 (doc/failures.rst, whole-core operating point with KLU). It had come
in when Sparse ordered the matrix poorly from some operating points of the core (doc/failures.rst,
slow whole-core transients): the code_step deck of the 2104455 run at tt took 940 s with Sparse,
350 s with Sparse from another operating point and 219 s with KLU. ngspice has no .noise with
KLU, and with KLU the noise bench's hold deck took 4787 Newton iterations for its operating point
against 362 (17 minutes at ff_hot in the clean-clone run of 7cc9a33). Single-bench runs at tt
with KLU (``signoff sim signoff/mondra.toml BENCH --corner tt``, two at a time) against the
2104455 CI run, with Sparse:

=========== =============================== ================= =================
Bench       Figure                          2104455, Sparse   KLU
=========== =============================== ================= =================
code_step   bad slots, odd pulses           0, 0              0, 0
noise       output noise (pA/rtHz)          22.3453           22.3453
rout        output resistance (ohm)         7289              14333
rout        output capacitance (fF)         286.2             294.0
cancel_tone tone cancellation (dB)          57.15             60.68
=========== =============================== ================= =================

rout moves the most. Its conductance is about a twentieth of the port admittance at 1 GHz, and
the bench takes it from the difference of two one-period phasors, so a small change in the
solver's rounding moves it by a large fraction. Every reading of this row in these notes, from
4345 ohm (ff_hot) to 14333 ohm (tt), is more than four times the 1000 ohm of the row. A bench
that resolves it better would average over more periods at each load.

Benches
-------

- cancel_tone writes each calibration run (leakage, I-only, Q-only and I = Q) as its own deck
  and runs the four as separate ngspice processes side by side, one thread each. Its chain is
  three transients (the slowest calibration, the nearest code and the corrected code). A failed
  run in any of them fails the bench. MONDRA_NGSPICE_JOBS caps how many run at once on a shared
  machine, and the single-bench runs below used 3.
- code_step takes its second load three LO cycles after the first (3.9 ns) and ends at 8.8 ns in
  place of 12.8 ns. Code B reaches the gates at about 5.8 ns at ss_cold, so three LO cycles of
  code B are still checked. The count of checked slots fell from 41 to 25 or 26, against a floor
  of 20 below which the bench gives no figure.
- fullscale, rout, noise and carrier_1g8 keep their lengths and windows. Their windows start at
  the first lo_tx0 edge after 3.2 ns, and the I bits reach the switches at about 2.75 ns at
  ss_cold, so no earlier window is settled.
- The noise bench's clock stop was tried one LO cycle earlier (2.6 ns, held 0.5 ns). At ss_cold
  strobe_i is open from 2.52 to 2.75 ns, and the held state carried no pin current, so the bench
  gave no figure. The stop stays at 3.6 ns and the hold at 4.6 ns. The planted fault's run
  (make noise-guard) is shorter through the solver alone.
- The benches are listed in mondra.toml with the longest chain first.
- unit_match and binary_weights step one DC source, Vselect, through the cells, and behavioural
  sources turn its value into the gate voltages, in place of a fresh operating point after an
  alterparam and reset for each cell. Each point starts from the last one's solution. On the
  drawn and extracted array at tt, three fixed-seed samples took 81 s of wall time before and
  10 s after, and gave the same figures to the last digit (unit_mismatch 0.222442%, signoff sim
  signoff/dac_array.toml unit_match --samples 3, both decks). binary_weights gave 0.022, 0.373
  and 0.333 LSB at tt, ss_cold and ff_hot either way.

Figures before and after
------------------------

Before is the last clean-clone CI run at reltol 1e-4 (README), on the same circuit. After is
`signoff sim signoff/mondra.toml BENCH --corner C` on this branch (decks and settings of commit
825cd85, fullscale with --samples 0 and once with its six samples at tt). The cancel_tone run at
tt took reltol 1e-4 from [spice] instead of from its deck. The power before is also given from a
fullscale run at reltol 1e-4 beside the run at 1e-3, because the README rounds it to 0.1 mW and
the row allows a move of 0.01 mW.

============================== ======== ============ ============ ================
Row                            Corner   Before       After        Tenth of margin
============================== ======== ============ ============ ================
fullscale_fundamental (mA)     tt       7.39         7.387        0.139
fullscale_fundamental (mA)     ss_cold  6.80         6.799        0.080
fullscale_fundamental (mA)     ff_hot   7.08         7.071        0.108
quadrature_skew (deg)          tt       1.54         1.567        0.346
quadrature_skew (deg)          ss_cold  3.85         3.869        0.115
quadrature_skew (deg)          ff_hot   1.06         1.076        0.394
quadrature_skew_mismatch (deg) tt       0.93 to 2.73 0.98 to 2.77 0.227
unit_mismatch (%)              tt       0.17         0.175        0.033
output_resistance (ohm)        tt       5652         5636         465
output_resistance (ohm)        ss_cold  6396         6396         540
output_resistance (ohm)        ff_hot   4345         4345         335
output_capacitance (fF)        tt       246          246.5        stretch
output_capacitance (fF)        ss_cold  254          253.9        stretch
output_capacitance (fF)        ff_hot   246          245.9        stretch
output_noise (pA/rtHz)         tt       19.6         19.63        1.04
output_noise (pA/rtHz)         ss_cold  19.2         19.16        1.08
output_noise (pA/rtHz)         ff_hot   20.1         20.10        0.99
power (mW)                     tt       27.9, 27.916 27.923       0.010
tone_cancellation (dB)         tt       53.4         53.39        0.84
tone_cancellation (dB)         ss_cold  52.7         52.66        1.27
tone_cancellation (dB)         ff_hot   61.7         61.75        2.17
code_step_slots                tt       0            0            0
code_step_slots                ss_cold  18 of 41     8 of 25      open
code_step_slots                ff_hot   0            0            0
code_step_pulses               tt       0            0            0
code_step_pulses               ss_cold  2            2            open
code_step_pulses               ff_hot   0            0            0
carrier_1g8 (mA)               ss_cold  0.0          0.0          stretch
============================== ======== ============ ============ ================

Notes on the table:

- The rout figures are at reltol 1e-4 in both columns. The 16 ohm at tt is a difference between
  the CI run and the single-bench run at the same settings, which was not traced.
- The first-pass cancellation, which is printed and has no limit, read 33.8, 30.9 and 38.8 dB
  (34.0, 30.9 and 38.8 dB before).
- code_step at ss_cold counts slots, so the shorter run finds fewer wrong ones. The 12.8 ns run
  at reltol 1e-3 gave 18 of 41 and 2 pulses, exactly the CI figures, so the solver does not move
  them. The row is open at ss_cold.
- The 1e-4 run beside the power run gave 7.392 mA and 1.538 degrees at tt, so the fundamental
  moved by 0.006 mA and the skew by 0.03 degrees at reltol 1e-3.

Wall time of each bench
-----------------------

Single-bench runs, at most three of them at once on the shared 8-core machine. The last
column counts the ngspice processes on the machine during the run, this one included, averaged
over samples every 15 s. CPU is the ngspice CPU time.

=========== ======= ====== ======== =========== ==================
Bench       Corner  reltol Wall (s) CPU (s)     ngspice on machine
=========== ======= ====== ======== =========== ==================
fullscale   tt      1e-3   251      not sampled 2 to 5
fullscale   ss_cold 1e-3   403      385         up to 9
fullscale   ff_hot  1e-3   312      274         8.8
fullscale   tt, 1+6 1e-3   1058     2468        6.1
unit_match  tt      1e-3   471      not sampled 3
rout        tt      1e-4   296      279         5.6
rout        ss_cold 1e-4   366      354         4.1
rout        ff_hot  1e-4   286      274         5.7
noise       tt      1e-3   101      86          8.0
noise       ss_cold 1e-3   128      not sampled not recorded
noise       ff_hot  1e-3   126      103         8.0
code_step   tt      1e-3   292      247         8.9
code_step   ss_cold 1e-3   314      not sampled not recorded
code_step   ff_hot  1e-3   251      236         7.5
carrier_1g8 ss_cold 1e-3   125      118         5.4
cancel_tone tt      1e-4   1124     1485        6.3
cancel_tone ss_cold 1e-4   1197     1682        5.0
cancel_tone ff_hot  1e-4   1250     1743        6.5
=========== ======= ====== ======== =========== ==================

fullscale with samples ran seven decks, three at a time. unit_match ran its 30 samples one after
another. cancel_tone ran three calibrations at a time and the fourth when one had finished, so
its chain here was four transients. With all four at once its chain is the slowest calibration
plus two runs, about 875 s at tt, 870 s at ss_cold and 940 s at ff_hot from the times above.

CI estimate
-----------

The CPU time of every transient in the spec check, from the CPU column above at light load, is
165 CPU-minutes, against 223 before (the old settings scaled from the same runs: reltol 1e-4 is
1.8 times slower on the fullscale deck, and code_step was 12.8 ns). Spread over 8 cores that is
21 minutes at best. A model of the run took the benches in file order, at most 8, 16 or any number
of jobs at once, sharing the 8 cores evenly:

============================================ ========= ============ ==============
Settings                                     CPU (min) Model (min)  Estimate (min)
============================================ ========= ============ ==============
Before (reltol 1e-4, six-transient chain)    223       38 to 41     55 measured
This branch                                  165       21 to 27     29 to 38
This branch with cancel_tone at reltol 1e-3  135       17 to 21     24 to 29
============================================ ========= ============ ==============

The model gives 38 to 41 minutes for the old settings where CI took 55, because the CPU time of
a run grows with the load (the nominal fullscale run at tt took 251 s beside two to four other
simulations and 318 CPU seconds beside about eight). The estimate therefore scales the model by 1.4. The planted
fault then adds the noise bench at tt alone, about 2 minutes at reltol 1e-3 (9 before), and the
set-up and the measurement tests about 2 minutes. The clean-clone .ci/run should take 33 to
42 minutes on 8 cores with this branch, or 28 to 33 with cancel_tone at reltol 1e-3. The lower
end needs signoff to start cancel_tone early, which was not checked, and the upper end is
the model with every job started at once.

The cancel_tone chain is three transients at reltol 1e-4, 870 to 940 s at light load, so about
20 minutes under the load of a full run. It stays below the CPU bound only if cancel_tone starts
in the first few minutes of the run.

What else could be cut
----------------------

The estimate leaves no room for the extracted array, whose extra capacitors slow every
whole-core transient, nor for the model bench and the faults still to come. In order of what
they save:

- cancel_tone at reltol 1e-3 saves 30 CPU-minutes and 7 minutes of its chain at light load. Its
  figure moves by more than a tenth of the margin at any change of the numerics, because it
  depends on which code lies nearest. At reltol 1e-3 the first-pass cancellation moved by up to
  0.7 dB and the chosen codes by one or two LSB. Judging that row by the code it picks, or
  printing the residual in LSB beside the dB figure, would let this bench follow the others.
- rout at reltol 3e-4 might hold a tenth of its margin at about two thirds of the 1e-4 time (not
  tried). That saves at most 5 CPU-minutes.
- The fullscale mismatch samples cost 25 CPU-minutes, a sixth of the total. Their count is set by
  the locked specification.
- unit_match costs 8 CPU-minutes for 30 samples of 31 operating points each.
- If signoff starts more than 8 jobs at once, `signoff run -j 8` may start cancel_tone's chain
  earlier. The model gains up to 6 minutes from it, but how signoff orders its jobs was not
  looked at then.

With the drawn array
--------------------

The first clean-clone .ci/run with the extracted array in every whole-core bench (commit 703f8b3,
on this machine with nothing else running) passed in 41 min 43 s against the 40 minutes of the
issue: 1 minute of set-up and measurement tests, 34 min 45 s for the spec check of
signoff/mondra.toml, and 6 min 23 s for its two planted faults. It used 251 CPU-minutes. The
start and end of each run, read from the file times of its folder, showed where the time went:

- signoff starts the benches in the order of the specification's rows, eight jobs at once on
  8 cores. fullscale, unit_match, rout, noise and carrier_1g8 come before cancel_tone, so
  cancel_tone's three chains started 5.8 to 6.5 minutes into the check, and took 24 to 28
  minutes under the load of the full run. For the last four minutes only they ran.
- The noise fault's command runs the noise bench twice in turn, clean and planted, and each
  took about 3 minutes, mostly in the transient that reaches the held state.

Three changes followed, each tried on one bench before the second clean-clone run:

- The noise bench's hold transient runs at reltol 1e-2. The held state only seeds the operating
  point that .noise solves afresh, and the figures were the same to five digits (22.345, 21.216
  and 23.183 pA/rtHz at tt, ss_cold and ff_hot, against 22.3453, 21.2162 and 23.1835 in the CI
  run). At tt alone it took 83 s against 124 s, and the planted ph90 stop still gave no figure.
- make test runs the measurement tests beside the sign-off, and signoff ran the whole core with
  -j 13, so that cancel_tone's three chains started in the first minute (Makefile, sign-off).
- rout at a looser reltol was tried and dropped. At 3e-4 and 1e-3 it read 8281 and 8303 ohm at tt,
  9872 and 10106 at ss_cold and 6862 and 6850 at ff_hot, against 7581, 8866 and 6284 at 1e-4 in
  the CI run, so it moved by more than a tenth of its margin (658, 787 and 528 ohm) at every
  corner. The two looser runs agree with each other better than with 1e-4, and the figure is
  the small difference between two port phasors, so rout keeps 1e-4.

The second clean-clone run (commit 7b8adc8, nothing else running) passed in 38 min 55 s with
245 CPU-minutes, and every figure of both configurations was the same as in the first run. The
spec check took 2077 s against 2073 s, and the faults 240 s against 383 s. So the gain came from
the noise bench and from the tests beside the sign-off, and -j 13 gained nothing: cancel_tone's
chains started 1.1 minutes into the check instead of 6, but with about thirteen simulations on
the eight cores their calibration runs took 13 to 19 minutes instead of 10 to 15, and they again
ended last (31.0 to 34.9 minutes). The Makefile went back to signoff's own job count. The third
clean-clone run (commit ccf2e77) then passed in 35 min 55 s with 231 CPU-minutes and the same
figures: 1935 s for the spec check and 204 s for the faults. cancel_tone's chains started 5.1 to
9.0 minutes in and took 21 to 25 minutes, so with fewer simulations at once each ran faster, and
the CPU time fell by 14 minutes.

The spec check is now close to its CPU bound: about 230 CPU-minutes over 8 cores is 29 minutes, and
cancel_tone's chain of three transients at reltol 1e-4 took 15 minutes at light load even
before the array was drawn (the table above). What is
left to cut, untried:

- Give cancel_tone's chain the cores first and the other benches what is left. signoff has no
  priority setting, and an unprivileged process cannot raise its own priority.
- Measure I-only and Q-only in one transient of fullscale, with a load between them, in place of
  two 6 ns transients. That would save about a quarter of fullscale's CPU time, 10 to 15
  CPU-minutes, but it changes the bench and all its figures have to be compared again.

With the model, the sample clock and select
-------------------------------------------

This landing adds the model bench at three corners, the logic and flow benches, the planted faults
binary_tail_as_neighbour and unit16_early, and the sample clock in every whole-core deck. Measured
on their own, beside at most two other simulations:

- The model bench took 228 s of wall time and 415 CPU-seconds at tt, and 215 s and 403 CPU-seconds
  at ss_cold (``signoff sim signoff/mondra.toml model``, MONDRA_NGSPICE_JOBS=3, at the circuits
  and benches of 8abb6ba).
- The fullscale deck at tt took 344 s against 307 s on 00c42e3, side by side on the same machine,
  so the sample clock and the load toggle cost about 12% on a whole-core transient.
- logic and flow together took under 2.5 CPU-minutes.
- cancel_tone at reltol 1e-3 read 43.9 dB at tt (1514 CPU-seconds), against 50.4 dB at 1e-4
  (the sample clock note), which misses the 45 dB row. It keeps 1e-4.

The first clean-clone run of this landing (8abb6ba) was stopped after 40 minutes, because some
whole-core transients ran three to four times longer than their neighbours (doc/failures.rst,
slow whole-core transients). The node sets for the sample clock's reset
state fixed cancel_tone's Q-only calibration in a trial, and the second clean-clone run (2104455)
followed.

The second run passed in 49 min 16 s with 296 CPU-minutes: 2742 s for the spec check and 200 s for
the three faults. cancel_tone's calibrations ran at a normal pace this time, but from the file
times of their folders fullscale's nominal run at tt took 24 minutes of wall time, mismatch
samples 3 and 4 took 20 and 23, and code_step at tt 15 against 4 at ss_cold, and these ended
last. The node sets therefore did not remove every slow start.

The cause was the Sparse solver's pivot order, not the reset nodes (doc/failures.rst, slow
whole-core transients), and the [spice] options then chose KLU. The third clean-clone run
(7cc9a33) passed in 40 min 2 s: 2036 s for the spec check and 351 s for the faults. The slow
starts were gone (fullscale's nominal runs took 7.1 to 9.5 minutes at the three corners, and
code_step 3.1 to 3.7), but the noise bench's hold deck found its operating point slowly with KLU:
noise took 17.1 minutes at ff_hot, and the faults' last 4.5 minutes (35.5 to 40.0) went to the
noise fault, whose runs are at tt. The noise bench went back to Sparse for both its decks.

The fourth clean-clone run (5f6939c) passed in 37 min 55 s: 2064 s for the spec check and 198 s
for the faults, within the 40 minutes of the issue. The README gives each bench's start and
length. cancel_tone's chains started 8.6 to 9.0 minutes in, when the benches of the earlier rows
freed their jobs, took 22 to 26 minutes and ended last, at 30.9 to 34.6 minutes; the faults
followed. A second clean-clone run at 09fa697, with only documents, plots and the pending row's
reason changed, passed in 36 min 17 s (1999 s for the spec check, 164 s for the faults) with every
figure the same, and a third at 386c9c6, after mends to comments and documents, in 33 min 26 s
(1709 s and 288 s), again with every figure the same. A cut of cancel_tone's 6 ns runs was looked at and dropped: its two-period
window starts at the first lo_tx0 edge after 3.2 ns, which came at 3.79, 3.93 and 3.73 ns at tt,
ss_cold and ff_hot, so the window ends 0.07 to 0.27 ns before the stop.


Back to Sparse
--------------

The clean-clone run at 902f723, after lo_driver's load latch came in, failed after 58 minutes:
with KLU the whole core's operating point failed every gmin and source step in several decks at
tt, and ngspice's fallback transient ran past the benches' limits or failed (doc/failures.rst,
whole-core operating point with KLU). With the sign latches reset and Sparse in the [spice]
options, the clean-clone run at 2b347f3 passed in 37 min 19 s: 2075 s for the spec check and
154 s for the faults. All 62 operating points in its spec folders converged at the first, dynamic
gmin stepping. cancel_tone's chains took 16.0 to 16.9 minutes against 22 to 26 with KLU at
5f6939c, and the nominal fullscale runs 5.8 to 8.3. fullscale's mismatch sample 6 took 17.9
minutes, sample 2 15.3 and the other four 5.6 to 8.6, and sample 6 ended last, ten minutes after
every other bench. That sample was not run again to find why; a poor Sparse pivot order, as in
the slow whole-core transients above, is the first suspect.
