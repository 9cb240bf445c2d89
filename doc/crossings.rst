Crossed corners
===============

The locked corners move process, supply, temperature and passives together, and they hold the
centre tap vct at vdd. The specification lets vdd and vct each lie anywhere from 1.08 to 1.32 V
and the temperature anywhere from -40 to 125 C, so other combinations can occur in use. Every
block testbench ran at eight such crossings and the whole core at the two split supplies, on the
schematic of ba7a5c9. The load toggle was added to lo_driver after those runs, and its load
latch after that, so the strobe figures at ss_hot and code_step at ss_hot are from the circuit of
4347abd, which has the latch, the strobe writes and lo_driver's swap figures from 244ac12, which
also resets the sign latches, and each names its commit.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Passives
     - vdd (V)
     - vct (V)
     - Temperature (C)
   * - tt
     - tt
     - typ
     - 1.20
     - 1.20
     - 27
   * - ss_cold
     - ss
     - wcs
     - 1.08
     - 1.08
     - -40
   * - ff_hot
     - ff
     - bcs
     - 1.32
     - 1.32
     - 125
   * - ss_cold_high
     - ss
     - wcs
     - 1.32
     - 1.32
     - -40
   * - ss_hot
     - ss
     - wcs
     - 1.08
     - 1.08
     - 125
   * - ff_hot_low
     - ff
     - bcs
     - 1.08
     - 1.08
     - 125
   * - ff_cold_high
     - ff
     - bcs
     - 1.32
     - 1.32
     - -40
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.08
     - 1.08
     - -40
   * - ff_hot_wcs
     - ff
     - wcs
     - 1.32
     - 1.32
     - 125
   * - tt_vdd_high
     - tt
     - typ
     - 1.32
     - 1.08
     - 27
   * - tt_vdd_low
     - tt
     - typ
     - 1.08
     - 1.32
     - 27

The first three rows are the locked corners, run again as the reference. The strobe writes also
ran at ss_hot_high (ss, 1.32 V, 125 C), ff_cold_low (ff, 1.08 V, -40 C) and tt_cold_low,
tt_cold_high, tt_hot_low and tt_hot_high (tt at 1.08 or 1.32 V and -40 or 125 C), with vct at
vdd, so that every crossing of process, supply and temperature is covered.

Block runs
----------

Each block testbench ran once at each corner as ``tools/blockrun BENCH CORNER``, one thread a
run and at most three at a time. These were lo_divider, lo_driver, cell_driver and lo_path from
benches/blocks, and the one-cell pulse bench benches/cell_pulse.sp, whose figures come from
``python3 -m measure.cell_pulse`` on its run folder. None of these decks was edited.

Two benches did not print the figures needed here, so copies of them ran from build/crossings through
the same tools/blockrun:

* array_op is unit_match with its 31 operating points unchanged, followed by one more operating
  point with unit 0 steered to outp. It prints the array current, the tail drain of unit 0
  against the saturation voltage that the PSP model reports for that tail (vdss), the same for
  its outp switch, and the unit's DC output resistance from a 50 mV step of vct. Without
  mismatch every unit carries the same current, so mismatch was taken from signoff's unit_match
  bench with 30 samples.
* lo_path_probe is lo_path with the line measures taken after 2.4 ns, the strobe measures after
  1.5 ns, and a run 0.4 ns longer. The measures of lo_path count edges from time zero, while its
  sign latches start in whatever state the operating point gives and swap the I lines when the
  first strobe loads sign_i = 0. The third rise of lo_ip therefore falls on a different pulse at
  each corner.

The copies are kept in the build folder only and are not part of the project.

Every flag that the block testbenches check held at every corner: meas_ok, first_is_ph0,
first_is_ph0_late and same_phases of lo_divider, and sign_swap_ok_i, sign_swap_ok_q, strobe_ok,
load_setup_ok and load_hold_ok of lo_driver, and idle_ok of cell_driver. The one exception is
iq_ok of cell_driver, which is 0 at all eleven corners (see below).

.. list-table:: Key block figures
   :header-rows: 1

   * - Corner
     - lo_divider phase width (ps)
     - lo_driver swap width error (ps)
     - lo_path line width (ps)
     - lo_path strobe width (ps)
     - cell_driver pulse width (ps)
     - cell_pulse release dip (mV)
     - Array current (mA)
     - Tail drain above vdss (mV)
     - Unit DC output resistance (kohm)
   * - tt
     - 249 to 251
     - 0.47
     - 254 to 256
     - 256
     - 235
     - 25.8
     - 7.95
     - 209
     - 465
   * - ss_cold
     - 247 to 252
     - 2.98
     - 248 to 254
     - 227
     - 227
     - 24.5
     - 7.95
     - 74
     - 395
   * - ff_hot
     - 248 to 249
     - 0.26
     - 241 to 243
     - 245
     - 235
     - 24.9
     - 8.05
     - 324
     - 506
   * - ss_cold_high
     - 251 to 253
     - 0.50
     - 257 to 259
     - 261
     - 234
     - 26.4
     - 8.03
     - 296
     - 549
   * - ss_hot
     - 247 to 252
     - 2.27
     - 234 to 241
     - 203
     - 229
     - 8.2
     - 8.02
     - -15
     - 162
   * - ff_hot_low
     - 246 to 248
     - 0.35
     - 237 to 239
     - 237
     - 233
     - 18.5
     - 7.92
     - 103
     - 360
   * - ff_cold_high
     - 248 to 249
     - 0.32
     - 247 to 249
     - 249
     - 237
     - 26.1
     - 8.21
     - 391
     - 509
   * - ss_cold_bcs
     - 247 to 252
     - 2.98
     - 248 to 254
     - 227
     - 227
     - 24.5
     - 7.95
     - 74
     - 393
   * - ff_hot_wcs
     - 248 to 249
     - 0.26
     - 241 to 243
     - 245
     - 235
     - 24.9
     - 8.05
     - 324
     - 507
   * - tt_vdd_high
     - 250 to 251
     - 0.38
     - 253 to 256
     - 257
     - 236
     - 27.5
     - 8.02
     - 306
     - 421
   * - tt_vdd_low
     - 248 to 250
     - 2.37
     - 251 to 255
     - 249
     - 234
     - 23.5
     - 7.92
     - 108
     - 459

The columns come from these runs and figures:

* lo_divider phase width is the range of width_ph0_ps to width_ph270_ps.
* lo_driver swap width error is the largest of the four swap width errors, which sign_swap_ok
  allows up to 3 ps.
* lo_path line width is the range over lo_ip, lo_qp, lo_in and lo_qn at half swing, and the
  strobe width is the narrower of strobe_i and strobe_q (lo_path_probe).
* cell_driver pulse width is width_ip_ps, the outp drain-current pulse of the I-only period.
* cell_pulse release dip is release_dip_mv, which its own row limits to 70 mV.
* The last three columns are from array_op. The array current is the sum of the three output
  probes with unit 0 at outp.

The passive crossings (ss_cold_bcs and ff_hot_wcs) give the figures of ss_cold and ff_hot to
within 0.5%. No block has a resistor or a capacitor in a signal path, and the only ones in the
core (the tail bias filter) carry no DC current.

Whole-core runs
---------------

The whole core ran on the schematic as ``signoff sim signoff/mondra.toml BENCH --corner tt
--schematic -j 1 --at vdd=1.32 --at vct=1.08`` for tt_vdd_high, and with vdd=1.08 and vct=1.32
for tt_vdd_low, with the output in build/sim. signoff accepts ``--at`` once for each name,
writes both parameters into the deck, and names the run folder after them
(tt_vct_1.08_vdd_1.32). fullscale ran with ``--samples 0``, so its figures are the nominal run
alone. rout and fullscale also ran at plain tt on the same circuit as the reference. Because
the block runs pointed at ss_hot, code_step and rout also ran at ss_cold and at ss_cold with
``--at temp=125`` (which is ss_hot), and unit_match with 30 samples at tt, ss_cold and ss_hot.

.. list-table:: Whole-core figures
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - tt_vdd_high
     - tt_vdd_low
     - ss_cold
     - ss_hot
   * - fullscale fund_i_ma (mA)
     - at least 6.0
     - 7.38
     - 7.50
     - 7.44
     -
     -
   * - fullscale fund_q_ma (mA)
     -
     - 7.43
     - 7.49
     - 7.42
     -
     -
   * - fullscale skew_deg (deg)
     - within 5
     - -0.22
     - -0.17
     - -0.16
     -
     -
   * - fullscale pulse_width_ps (ps)
     -
     - 257
     - 258
     - 253
     -
     -
   * - fullscale drain_excursion_mv (mV)
     -
     - 121
     - 124
     - 135
     -
     -
   * - fullscale power_mw (mW)
     - at most 28, at tt only
     - 25.4
     - 28.1
     - 23.3
     -
     -
   * - rout rout_ohm (ohm)
     - at least 1000
     - 9983
     - 10765
     -
     - 9430
     - 4412
   * - rout cout_ff (fF)
     - reported
     - 152
     - 172
     -
     - 151
     - 155
   * - code_step bad_slots
     - 0
     -
     - 0
     -
     - 0
     - 0
   * - code_step odd_pulses
     - 0
     -
     - 0
     -
     - 0
     - 0
   * - unit_match unit_sigma_pct, mean of 30 samples (%)
     - at most 0.5
     - 0.270
     -
     -
     - 0.328
     - 0.263

code_step checked 42 slots at tt_vdd_high and 41 at ss_cold on ba7a5c9. Its ss_hot figures are from
4347abd (``signoff sim signoff/mondra.toml code_step --corner ss_cold --at temp=125``), which
checked 25 slots, as the rows code_step_slots_hot and code_step_pulses_hot do; both rows read 0
in the clean-clone run at 2b347f3. The low centre tap
of tt_vdd_high leaves the unit switches the least drain headroom of all corners, 265 mV above vdss
(array_op), and rout still rises there, from 9983 to 10765 ohm.

signoff reports the power row as missed at tt_vdd_high, because the run keeps the corner name
tt. The row is set at 1.2 V, and power at 1.32 V is no violation of it.

Strobe writes
-------------

``make strobe-sweep`` (tools/strobe_sweep.py) runs benches/blocks/strobe_write.sp, the LO path as
the core wires it with one cell driver, 12 fF on each of its switch gates and 35 more cell drivers
on the lines and strobes, the clock from kit inverters and every pin through 1 kohm. Three load
toggles write 0, 1 and 0 into the cell's two latches and into both sign latches, and a write is
missed if a latch holds the wrong level 2.5 ns after its toggle. It ran at commit 244ac12 at the
thirteen corners below, with the toggles where the default source time puts them, 0.26 to
0.52 ns after lo_tx270 rises, and again 0.80 ns after it, 30 ps inside the load window at
ss_cold. It also ran with the duty of the clock sources at 45, 47, 53 and 55% at tt, ss_cold,
ff_hot and ss_hot, and with six fixed-seed mismatch samples at ss_cold and ss_hot. The sweep
(54 runs, seven at a time) wrote build/strobe_sweep.csv and exited 1 for the four runs with missed
writes listed below.

.. list-table:: Narrowest strobe (ps at half swing) and lowest peak (of vdd), 50% clock
   :header-rows: 1

   * - Corner
     - Process, vdd, temperature
     - Toggle early
     - Toggle at 0.80 ns
     - Writes missed
   * - tt
     - tt, 1.20 V, 27 C
     - 269, 1.03
     - 269, 1.03
     - 0
   * - tt_cold_low
     - tt, 1.08 V, -40 C
     - 265, 1.03
     - 265, 1.03
     - 0
   * - tt_cold_high
     - tt, 1.32 V, -40 C
     - 267, 1.03
     - 267, 1.03
     - 0
   * - tt_hot_low
     - tt, 1.08 V, 125 C
     - 259, 1.02
     - 259, 1.02
     - 0
   * - tt_hot_high
     - tt, 1.32 V, 125 C
     - 265, 1.02
     - 265, 1.02
     - 0
   * - ss_cold
     - ss, 1.08 V, -40 C
     - 256, 1.03
     - 256, 1.03
     - 0
   * - ss_cold_high
     - ss, 1.32 V, -40 C
     - 272, 1.03
     - 272, 1.03
     - 0
   * - ss_hot
     - ss, 1.08 V, 125 C
     - 240, 1.00
     - 196, 0.95
     - 0
   * - ss_hot_high
     - ss, 1.32 V, 125 C
     - 270, 1.02
     - 270, 1.02
     - 0
   * - ff_cold_low
     - ff, 1.08 V, -40 C
     - 260, 1.03
     - 260, 1.03
     - 0
   * - ff_cold_high
     - ff, 1.32 V, -40 C
     - 259, 1.02
     - 259, 1.02
     - 0
   * - ff_hot_low
     - ff, 1.08 V, 125 C
     - 256, 1.02
     - 255, 1.02
     - 0
   * - ff_hot
     - ff, 1.32 V, 125 C
     - 257, 1.02
     - 257, 1.02
     - 0

Every write took at every corner with a 50% clock. The late toggle leaves armed the least time
ahead of lo_tx0 at ss_hot, where strobe_q narrows to 196 ps and still writes. Over the six
mismatch samples the narrowest strobe was 245 ps at ss_cold and 225 ps at ss_hot, every peak
reached 0.998 vdd or more, and every write took.

.. list-table:: Narrower strobe (ps, of vdd) and writes missed against the duty at the sources
   :header-rows: 1

   * - Corner
     - 45%
     - 47%
     - 53%
     - 55%
   * - tt
     - 242, 1.03, 0
     - 253, 1.03, 0
     - 253, 1.03, 0
     - 243, 1.03, 0
   * - ss_cold
     - 27, 0.45, 2
     - 215, 1.00, 0
     - 219, 1.01, 0
     - 136, 0.82, 2
   * - ff_hot
     - 231, 1.02, 0
     - 241, 1.02, 0
     - 241, 1.02, 0
     - 231, 1.02, 0
   * - ss_hot
     - 0, 0.01, 2
     - 183, 0.91, 0
     - 190, 0.94, 0
     - 0, 0.44, 2

The kit inverters in front of the pins take 0.1 to 0.5% off the duty, so 47% and 53% at the sources
are 46.5 to 46.9% and 52.5 to 52.9% at the pins. Every write took from 47 to 53% at all four
corners, so the datasheet gives the clock as 50% within 2.5% at the pins. At ss_cold and ss_hot a
45% duty narrows ph0 and with it strobe_q, and 55% narrows strobe_i through ph90, to 136 ps or
less with peaks of 0.82 vdd or less, and each of those four runs missed two writes. At tt and ff_hot every write took from
45 to 55%.

Load at the end of its window
-----------------------------

strobe_write now places its toggles against clk_fs, load_after_clk_fs after the point of the LO
cycle where clk_fs rises, reads each strobe in the LO cycle that the toggle belongs to, counts a
strobe outside it as a stray, and prints the lead of armed on lo_tx0 rising. On 745c0e8, whose
circuit is that of 244ac12, ``tools/blockrun benches/blocks/strobe_write.sp CORNER
load_after_clk_fs=0.41n``, the latest arrival that select's SDC now allows, wrote every latch
state and opened no stray strobe at the eight crossings below.

.. list-table:: Toggles 0.41 ns after clk_fs
   :header-rows: 1

   * - Corner
     - d1 (ps)
     - Lead of armed, rising and falling toggle (ps)
     - Narrowest strobe_q (ps)
   * - ss_cold
     - 332
     - 128, 171
     - 256
   * - ss_hot
     - 330
     - 116, 177
     - 239
   * - ss_cold_high
     - 197
     - 282, 309
     - 272
   * - ss_hot_high
     - 220
     - 251, 290
     - 270
   * - tt_cold_low
     - 268
     - 199, 241
     - 265
   * - tt_hot_low
     - 264
     - 198, 248
     - 259
   * - ff_cold_low
     - 213
     - 257, 297
     - 260
   * - ff_hot_low
     - 212
     - 253, 300
     - 256

At ss_cold and ss_hot, toggles 0.44 and 0.46 ns after clk_fs led by 112 and 81 ps and by 93 and
48 ps. At 0.49 ns, the end of the window before 297af83, both rising toggles opened their strobes
one LO cycle late at both corners (``signoff sim signoff/mondra.toml strobe_write`` on 745c0e8).
The rest of make strobe-sweep with this placement was not run on this circuit: tt, ff_hot,
ff_cold_high, tt_cold_high and tt_hot_high at 0.41 ns, every crossing but ss_cold and ss_hot at
0.46 ns, every crossing at clk_fs, and the duty and mismatch runs.

What failed or came close
-------------------------

* iq_ok of cell_driver is 0 at every corner, the locked ones included. The check wants 500 ps
  pulses at outp and outn while I = Q, and the bench measures two pulses of 215 to 223 ps instead
  (width_iq_n_ps). At each handover between two switches of the same output, the outp probe
  current dips to 17% of the tail at tt and to 2% at ff_hot as g_qp rises, and overshoots to
  345 uA as g_ip falls 45 ps later. The dip holds 6.1 fC at tt, and the net charge over the whole
  handover is 0.03 fC, so the dip is gate charge at the pin and not lost tail current. The tail
  drain moves by only 34 mV and iq_mid_frac stays at 0.2%. The cell runs I = Q as intended, and
  the pin-current threshold of the check cannot pass as written. It does not depend on the
  crossings. The bench now checks I = Q by the charge of each output's whole pulse against the
  tail current times 500 ps. Run after the crossings at tt, ss_cold and ff_hot
  (tools/blockrun benches/blocks/cell_driver.sp, commit 398b45e), it gives shares of 0.999, 0.999
  and 0.998 of a slot at both outputs, and iq_ok is 1 at all three.
* The measures of lo_path fail at the locked corners too. ip_width gives no value at tt,
  ss_cold_high and tt_vdd_low, in_width none at ss_cold_high and tt_vdd_low, qp_width is negative
  at ten corners, and line_delay reads 2187 ps at tt. The cause is the start state of the sign
  latches described above. lo_path_probe gives clean figures at all corners. lo_path now starts
  both sign latches low and takes each figure from the first pulse after 2.4 ns, when both
  strobes have loaded. Run after the crossings at tt, ss_cold and ff_hot (tools/blockrun
  benches/blocks/lo_path.sp, commit 398b45e), the four lines are 254 to 256, 248 to 254 and 241 to
  243 ps wide, the line delay from lo_tx0 is 187, 291 and 140 ps, and the lines come in their
  own order at all three (order_ok).
* At ss_hot the unit tails leave saturation. The tail drain of unit 0 sits 15 mV below vdss
  (array_op, ss_hot), against 74 mV above it at ss_cold. The tail drain is vdd less the switch
  gate-source voltage, and both that voltage and the tail's vdss rise with temperature. From -40
  to 125 C at ss the tail's vdss rises by 141 mV and the drain only by 53 mV. The replica in
  tail_bias still holds the array at 8.02 mA, the unit mismatch is 0.263% (30 samples), and the
  unit's DC output resistance falls from 395 kohm at ss_cold to 162 kohm. The whole-core rout
  falls to 4412 ohm at ss_hot, against 9983 ohm at tt and 9430 ohm at ss_cold. That is less than
  half of the locked worst case but still four times the 1000 ohm row. tt_vdd_low (108 mV) and
  ff_hot_low (103 mV) are the next tightest, and both keep more than ss_cold.
* The LO path is narrowest at ss_hot. The lines are 234 to 241 ps against at least 241 ps at the
  locked corners and their edges are 60 ps (lo_driver testbench, ip_tr_ps). On 4347abd the
  strobes are narrowest there too: in the whole core they are 241 to 245 ps wide at half swing
  and reach 1.09 V, and code_step at ss_hot finds no wrong slot and no cut pulse. strobe_write on
  244ac12 gives 240 ps with the toggle early in the load window and 196 ps with a peak of
  0.95 vdd with the toggle 0.80 ns after lo_tx270 rises (Strobe writes, above).
* The swap width error of lo_driver, which sign_swap_ok allows up to 3 ps, is at most 0.8 ps at
  tt, ss_cold, ff_hot and ss_hot on 244ac12 (lo_driver testbench).
* A clock duty away from 50% narrows one pair of phases and one strobe. At ss_cold and ss_hot a
  duty of 45 or 55% at the sources loses two writes (Strobe writes, above).
* The end of the load window is tightest at ss_hot. With load 0.49 ns after clk_fs, where select's
  SDC ended the window before 297af83, both rising toggles opened their strobes a cycle late; at
  0.41 ns, where it ends now, armed leads lo_tx0 by 116 ps (Load at the end of its window,
  above).

On 244ac12 every write took at every crossing of process, supply and temperature and in every
mismatch sample with a 50% clock, and no whole-core row failed at the crossings that were run.

Not run
-------

The noise, cancel_tone and carrier_1g8 benches were not run at any crossing, and fullscale,
rout and code_step ran only at the crossings named above. The strobe writes ran on the LO path
with one cell driver and 35 more on its lines, not on the whole core, and with mismatch only at
ss_cold and ss_hot. The split-supply crossings were run at
tt only. No mismatch samples were run for the skew row at the crossings. The ba7a5c9 runs had no
layout, so their figures are from the schematic with junction areas and wire estimates, and the
4347abd whole-core runs have the extracted array.
