Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each
finding below is a failing case that the reviewers could show, with the fix that went into
the plan and the test or run that now covers it. A second review of the plan added the cases
R2-1 to R2-4. The review of the first landing added R3-1 to R3-7, the review of the layout
plan added DR-11 to DR-15, and the review of the model and the selection logic added DR-16 to
DR-20. DR-21 and DR-22 are faults found after that landing.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - MID was driven one gate later than the phase switches, so at the end of a phase the
       tail drain collapsed before MID turned on, and a slow gate edge narrowed the
       drain-current pulse.
     - Breaks the full-scale fundamental
     - All five gate paths are two stages from the LO lines. MID is driven from the complement
       lines lo_ib and lo_qb that the LO driver makes at the same depth. The last stages are
       skewed so that the rising gate leads each handover.
     - The fullscale bench prints the tail-drain excursion and the drain-current width at every
       corner. The cell_pulse bench (one cell driver and one unit) holds the drain's dip at the
       release to its row, and the planted fault mid_one_gate_deeper must fail that row.
   * - DR-2
     - A bench that probed the 50 ohm load read half of the 7.2 mA and sized the leakage tone
       from the wrong current.
     - Breaks fullscale, noise, rout and cancel_tone
     - Every current figure is taken from i(outp) - i(outn) through zero-volt sources at the
       core pins. The tone is 3.0 mA peak.
     - tests/test_fullscale.py checks the ideal 7.2 mA on a synthetic run. The fullscale row.
   * - DR-3
     - Exclusive I or Q cells make a diamond-shaped reachable set, and a two-point
       calibration misses the summation term of the 50% wave.
     - Costs about 4 dB of cancellation
     - Two independent sign-magnitude words over a square set. Calibration includes an I = Q
       run, and the search carries the summation term.
     - tests/test_predistortion.py finds exact codes with a known summation term and shows
       that a search without it misses. The cancel_tone bench.
   * - DR-4
     - The divider's start state was free at the operating point, so a run could start on
       ph180 and read 180 degrees of skew.
     - Breaks skew, tone cancellation and rout
     - lo_divider has reset_n, held through the operating point and released before the first
       clock edge. Every phase is measured against lo_tx0 of the same run.
     - The fullscale bench releases reset at two different clock phases in its I-only and
       Q-only runs, so a start-state error shows as skew.
   * - DR-5
     - With the clock stopped, the latches settle wherever the operating point lands, so the
       noise bench could pass with the current leaving as common mode.
     - False pass of output_noise
     - The held state is reached by a transient with the clock stopped in ph0 and carried into
       the operating point as node sets.
     - The noise bench gives no figure unless every g_ip is at vdd, every g_mid is low and the
       pins carry 8 mA within 1%. The planted fault noise_stop_ph90 stops the clock in ph90 and
       must leave the bench without a figure (make noise-guard).
   * - DR-6
     - About 2,300 MOSFETs made the run list take 38 minutes on 8 cores.
     - CI time
     - Two latches a cell, one rout transient with a stepped load, short transients.
     - The timed run recorded in the README and the duration of CI.
   * - DR-7
     - Strobing 144 latches every cycle and the transmit copy on vdd put power at 28 to 30 mW.
     - Breaks power
     - Two latches a cell, strobed once in eight cycles. The transmit copy has its own supply.
     - The power row, which counts one load event in eight cycles.
   * - DR-8
     - The quadrature skew allocation summed to 15.5 ps against 13.9 ps.
     - Costs skew margin
     - A cross-coupled clock input buffer and at most 9 ps of systematic terms.
     - quadrature_skew and quadrature_skew_mismatch.
   * - DR-9
     - Unit tails sized at the hot overdrive missed 0.5% at the cold one.
     - Costs unit-mismatch margin
     - Each unit tail is 26 um by 4 um (104 um2).
     - unit_mismatch at tt and the recorded target make unit-match-cold.
   * - DR-10
     - The 1.8 GHz stretch ran into a tank tuned at 1.0 GHz.
     - Costs stretch margin
     - carrier_1g8 retunes the secondary through its carrier parameter.
     - The carrier_1g8 stretch row.
   * - R2-1
     - The wideband row is computed on sample-rate envelopes, but the circuit holds each code
       for a whole sample and applies new Q bits from ph90 and new I bits from ph180 of the
       update cycle. A search that ignores the hold and the I-to-Q delay leaves about 37 dB.
     - Costs the cancellation row
     - The model holds each rail's code for a whole sample on an 8 ps grid and applies Q and I
       at their own update times, measured after the load toggle in a transistor run at the
       corner. The pre-filter advances each rail to the centre of its own hold.
     - The model bench's cancellation row at every corner, and the tests
       test_rails_update_at_their_own_times and test_late_i_rail_needs_its_own_advance.
   * - R2-2
     - load had no phase against the LO, so a strobe could be cut short or open while a line
       was high.
     - Breaks code updates
     - lo_driver takes load in a latch that closes as lo_tx270 rises and opens one full
       strobe_q in the next ph0 and one full strobe_i in the next ph90. In the LO path load
       needs about 215 ps of setup against that edge and no hold; the SDC takes 250 ps and
       0 ps, so load reaches the pin within 0.41 ns of clk_fs.
     - The strobe_write rows at 0.41 and 0.46 ns after clk_fs, the lo_driver block testbench
       and the code_step bench. The flow's SDC times load against lo_tx270 at the core pin
       (logic_setup_slack and logic_hold_slack).
   * - R2-3
     - No transistor bench changed a code or a sign while the LO ran, so a late bit or a sign
       multiplexer that never swaps passed every row.
     - Breaks code updates at a corner
     - The code_step bench changes both words and both signs with load one cycle in eight and
       checks every LO slot of two cells for the right switch and for whole pulses.
     - code_step_slots and code_step_pulses, the project's own rows, at every corner.
   * - R2-4
     - The power row left out the selection logic and the strobe power.
     - Breaks power
     - fullscale.power_mw counts one load toggle in eight LO cycles and the sample clock. The
       routed select's power at 125 MS/s is added to it.
     - The power row, the project's row select_power and the goal power_with_select on their sum.
   * - DR-11
     - With the phase wires beside g_mid, which switches against every phase edge, 3.5 fF of coupling moved a cell's fundamental by 6.4 degrees at ss_cold, so the drawn array would have put the skew near 9.6 degrees.
     - Breaks quadrature skew
     - g_mid runs on Metal4, 4 um from the nearest phase wire, with Metal5 opened above it. The phase wires run on Metal3 in the order ip, in, qn, qp, so each I wire and its Q twin have mirror-image neighbours.
     - quadrature_skew on the extracted array at every corner. The gate_wires bench of the array configuration prints unit 0's coupling to g_mid (0.13 fF) as a stretch row.
   * - DR-12
     - Drawn gate wires of 7 to 9 fF at 0.21 mW per fF would have taken the 26.5 mW schematic to about 28 mW, and 29 mW with the logic.
     - Breaks power
     - The floorplan came first (doc/layout.rst). The cell drivers were sized against 8 fF a gate wire, and the 6 um switches and smaller drivers took the core to 25.4 mW at tt with the extracted array and 105 fF LO lines at the floorplan's length.
     - The power row on the extracted array, and make power, which splits it by block (doc/power.rst).
   * - DR-13
     - A tail_rtn strap fed from one end gives 0.9 to 4.0 mV of drop, up to 0.9% of unit spread, and still passes DRC, LVS and the capacitance-only unit_mismatch row.
     - Costs unit matching unseen
     - tail_rtn is two stacked planes (Metal5 and TopMetal1) fed from a TopMetal2 pad at the centre. The layout script computes the worst drop between units from the drawn planes and the kit's sheet resistances.
     - The project's row tail_rtn_drop (at most 0.1 mV, drawn 0.042 mV) and the planted fault tail_rtn_end_feed, which moves the feed to one end (0.136 mV) and must fail it.
   * - DR-14
     - The run list needed 236 to 300 CPU-minutes a CI run, 30 to 38 minutes on 8 cores before faults and extraction, and side-by-side calibration alone saves no CPU.
     - CI time
     - Gear at reltol 1e-3 where the figures stay within a tenth of each row's margin (not cancel_tone and rout, which keep 1e-4), cancel_tone's four calibrations side by side, and a shorter code_step run.
     - The clean-clone CI time and the table of bench times in the README. doc/run_time.rst gives the figures before and after.
   * - DR-15
     - Series stacks for the 4, 2 and 1 LSB cells fail LVS against single devices, 0.8125 um is off the 5 nm grid, and a 4 by 8 grid has no centre.
     - Breaks LVS and the common centroid
     - The binary cells are single devices: two and one unit-tail fingers and single narrow fingers on the 5 nm grid, in one slot of an odd 3 by 11 grid with unit 0 at the centre and a dummy slot opposite.
     - LVS of the drawn array in signoff/dac_array.toml.
   * - R3-1
     - code_step at ss_cold found 18 wrong slots and 2 odd pulses, because g_mid of a one-bit cell was released late (lo_ib lagging its line, a shared OAI22 pull-down stack, and a latch that wrote data_ib one stage late).
     - Breaks code updates at the slow corner
     - Stronger pull-ups in lo_driver's MID gates, two separate MID pull-down pairs with a small precharge device, a data latch that writes both rails at once, and stronger strobe drivers (doc/failures.rst).
     - code_step_slots and code_step_pulses at every corner.
   * - R3-2
     - The core took 27.9 mW at tt against 28 mW, with the selection logic's 1 mW and the drawn gate wires still to come.
     - Breaks power
     - A shorter, wider unit tail with 80 mV less overdrive, 6 um switches in place of 12 um, smaller cell-driver last stages and a lighter LO last buffer. The unit match went from 0.17% to 0.27% and the noise to about 23 pA/rtHz.
     - The power row on the extracted array, and make power (doc/power.rst).
   * - R3-3
     - The tail drain of unit 0 swung 132 mV at each handover, with 4 GHz ringing, against the plan's 50 mV.
     - Costs fundamental, output depends on the code
     - Open. The new cell driver and 6 um switches moved it to 120, 157 and 128 mV on the schematic, and it is 136, 116 and 122 mV on the extracted array; doc/failures.rst (Tail drain excursion at the handovers) gives the causes traced and what was not done.
     - fullscale prints drain_excursion_mv at every corner, and cell_pulse prints the dip at the release.
   * - R3-4
     - The quadrature skew at ss_cold was 3.85 of 5 degrees on the nominal schematic, and mismatch ran at tt only.
     - Costs skew margin
     - The Q-only cell released MID later than the I-only cell through the shared OAI22 stack, which was most of the skew. Separate MID pull-down pairs removed it.
     - quadrature_skew and quadrature_skew_mismatch, and make skew-mismatch (six samples at ss_cold and ff_hot, results in the README).
   * - R3-5
     - A clean-clone CI run took 67 minutes, and the drawn array, the model, the flow and more faults are still to come.
     - CI time
     - As DR-14, and with the drawn array: unit_match and binary_weights as one DC sweep, the noise bench's hold transient at a loose tolerance, and the measurement tests beside the sign-off. The clean-clone run took 41 min 43 s at 703f8b3, 38 min 55 s at 7b8adc8 and 35 min 55 s at ccf2e77 against 40 minutes (doc/run_time.rst). With the model, the sample clock and select it took 49 min 16 s at 2104455, where Sparse's pivot order slowed some whole-core transients three to four times, and 37 min 55 s at 5f6939c with KLU for every deck but the noise bench's.
     - The clean-clone CI time and the bench times in the README.
   * - R3-6
     - The calibrated nearest code alone gave 34.0, 30.9 and 38.8 dB, which the corrective step lifted to 53 to 62 dB.
     - The model must carry the first-pass errors
     - No change here. cancel_tone prints the first-pass figure beside the row's figure.
     - cancel_tone's first_cancellation_db at every corner. The model carries the measured weights,
       the line gains against loaded cells and both summation terms (DR-17, DR-18).
   * - R3-7
     - dac_array.spice and mondra.spice were written by a generator, so the array's sizes and their reasons lived in Python, and 0.8125 um was off the grid.
     - Circuits not reviewable as SPICE
     - Both netlists are hand-written sources with each size's reason beside its device. A generator remains for the bench stimulus only (tools/gen_stimulus.py), and CI checks that the committed stimulus matches it.
     - The CI step that regenerates the stimulus and compares it.
   * - DR-16
     - The port division was applied to the replica alone, so the search drove the divided
       replica to minus the leakage and a 1.1 degree port change cost 30 dB in the circuit.
     - Breaks the cancellation row
     - The replica is a Norton current. The port admittance scales leakage and replica alike,
       and the search targets minus the leakage current.
     - test_port_admittance_leaves_the_null_in_place (a 2% port admittance still returns
       exactly minus the leakage).
   * - DR-17
     - A constant phasor per rail left out the line loading against code, which caps the
       circuit near 48 dB, and the model_agreement row only sees the full-scale magnitude.
     - Costs the cancellation row unseen
     - Each rail's gain is a function of the number of cells with that bit set, from line runs
       with real cell-driver inputs at the corner. The project's row model_complex_error holds
       the complex error at full scale and at one partial code with opposite signs to 0.3% of
       full scale.
     - model_complex_error and model_agreement at every corner. model_complex_error is open
       (signoff/pending), since the one-cell pulse runs miss the cells switching together in
       the whole core (doc/model.rst).
   * - DR-18
     - One summation term served all four sign quadrants, while a both-bit cell's pulses leave
       a gap for equal signs and an overlap for opposite signs.
     - Costs the cancellation row at ss_cold
     - The model, its parameter runs and the search carry one summation term for equal and one
       for opposite signs.
     - test_one_summation_term_misses_opposite_signs, the partial code with opposite signs in
       model_complex_error, and the logic bench's cells with both bits set under equal and
       opposite signs (ideal model parameters).
   * - DR-19
     - A 1 GS/s envelope could not carry the 250 ps between the Q and I updates.
     - Costs the cancellation row
     - Each rail is held on an 8 ps grid with its update time from a transistor run at the
       corner, and the pre-filter advances each rail by its own delay.
     - test_late_i_rail_needs_its_own_advance (about 46 dB with a common advance, about 66 dB
       with each rail's own).
   * - DR-20
     - Standard cells at the LO rate would break the power row and need more high clock at the
       slow corner than a lo_tx270 pulse gives.
     - Breaks power and the load timing
     - The core divides lo_tx270 by eight in custom logic (sample_clock) and gives select a 50%
       clock, clk_fs. select toggles load once a sample, and lo_driver detects the toggle with
       a second register. select's routed power comes from the flow.
     - The sample_clock, load_reg and lo_driver block testbenches at three corners (make
       blocks, doc/sample_clock.rst), code_step at every corner, the flow's slack rows, and
       the goal power_with_select. select's 1.30 mW misses the plan's 1 mW share, which the
       stretch row select_power prints.
   * - DR-21
     - At ss, 1.08 V, 125 C, strobe_q after a rising toggle was a runt and Q words were lost.
     - Breaks code updates
     - A latch open in ph180 takes load, and the strobe gates are NANDs.
     - code_step_slots_hot, code_step_pulses_hot and make strobe-sweep.
   * - DR-22
     - At ss, 1.08 V, a rising load at the SDC's latest arrival, 0.49 ns, missed the latch;
       both strobes opened a cycle late.
     - Breaks code updates
     - The SDC takes the setup of the LO path: 0.41 ns.
     - strobe_write rows, the flow's slack rows.
