Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each
finding below is a failing case that the reviewers could show, with the fix that went into
the plan and the test or run that now covers it. A second review of the plan added the cases
R2-1 to R2-4.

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
       corner. The planted fault that moves MID one gate deeper is not written yet (pending).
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
     - The model must compute the residual from the held output with I and Q changing at their
       own strobe times, and the search must target that waveform.
     - Not built yet. The rule is written into the model's row in signoff/pending.
   * - R2-2
     - load had no phase against the LO, so a strobe could be cut short or open while a line
       was high.
     - Breaks code updates
     - lo_driver registers load on the rising edge of lo_tx270 and opens one full strobe_q in
       the next ph0 and one full strobe_i in the next ph90. load needs 150 ps of setup and
       0 ps of hold against that edge at the pin.
     - The lo_driver block testbench (strobe and setup checks) and the code_step bench. The
       matching constraint on select is pending with select.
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
     - fullscale.power_mw counts one load event in eight LO cycles. The routed select's power
       must be added when select is built.
     - The power row. The select part is pending with select.
