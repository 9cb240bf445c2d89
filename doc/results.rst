.. Written by tools/results_table.py from build/signoff/*/report.json; do not edit by hand.

Run: ``signoff run signoff/dac_array.toml -j 2`` alone (the whole core was not run) at commit 00c42e3. ``signoff run signoff/mondra.toml`` has no report in build/signoff/mondra. ``signoff run signoff/dac_array.toml`` ended SIGNOFF PASS (report of 2026-12-20 17:41 UTC, signoff 1.6c).

A corner marked n/a is not one at which the row is judged, and none marks a judged corner without a figure. Open rows are on the pending list.

``signoff/mondra.toml``

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 9 9 9 8 14

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Simulated
   * - ``fullscale_fundamental``
     - Full-scale I-only fundamental (mA)
     - at least 6
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``quadrature_skew``
     - Quadrature skew (deg)
     - within ±5
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``unit_mismatch``
     - Unit current mismatch, sigma (%)
     - at most 0.5
     - no run
     - n/a
     - n/a
     - no run
     - no run
   * - ``output_resistance``
     - Parallel output resistance (Ohm)
     - at least 1000
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``output_capacitance``
     - Parallel output capacitance (fF)
     - reported
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``output_noise``
     - Output noise at 1.04 GHz, .noise estimate (pA/rtHz)
     - at most 30
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``power``
     - Power, full scale (mW)
     - at most 28
     - no run
     - n/a
     - n/a
     - no run
     - no run
   * - ``cancellation``
     - Ten-tone cancellation after predistortion (dB)
     - at least 45
     - no run
     - no run
     - no run
     - no run, pending
     - no run
   * - ``cancellation_stretch``
     - Ten-tone cancellation, stretch (dB)
     - at least 50, stretch
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``carrier_1g8``
     - Fundamental at a 1.8 GHz carrier, stretch (mA)
     - at least 5, stretch
     - n/a
     - no run
     - n/a
     - no run
     - no run
   * - ``tone_cancellation_typical``
     - Single-tone cancellation at tt (dB)
     - at least 45
     - no run
     - n/a
     - n/a
     - no run
     - no run
   * - ``tone_cancellation``
     - Single-tone cancellation (dB)
     - at least 40
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``quadrature_skew_mismatch``
     - Quadrature skew over mismatch (deg)
     - within ±5
     - no run
     - n/a
     - n/a
     - no run
     - no run
   * - ``model_agreement``
     - Model against transistors, full-scale fundamental (dB)
     - within ±0.5
     - no run
     - no run
     - no run
     - no run, pending
     - no run
   * - ``logic_bench``
     - Selection logic testbench, failed checks
     - at most 0
     - no run
     - n/a
     - n/a
     - no run, pending
     - no run
   * - ``logic_reset``
     - Selection logic reset, unknown outputs
     - at most 0
     - no run
     - n/a
     - n/a
     - no run, pending
     - no run
   * - ``logic_setup_slack``
     - Selection logic setup slack (ns)
     - at least 0
     - no run
     - n/a
     - n/a
     - no run, pending
     - no run
   * - ``logic_hold_slack``
     - Selection logic hold slack (ns)
     - at least 0
     - no run
     - n/a
     - n/a
     - no run, pending
     - no run
   * - ``logic_route_violations``
     - Selection logic routing violations
     - at most 0
     - no run
     - n/a
     - n/a
     - no run, pending
     - no run
   * - ``code_step_slots``
     - Word and sign change, wrong or missing slots, own row
     - at most 0
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``code_step_pulses``
     - Word and sign change, cut or merged pulses, own row
     - at most 0
     - no run
     - no run
     - no run
     - no run
     - no run
   * - ``cell_pulse_release_dip``
     - Release dip of unit 0's tail drain (mV), own row
     - at most 70
     - no run
     - no run
     - no run
     - no run
     - no run

``signoff/dac_array.toml``

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 9 9 9 8 14

   * - Row
     - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Simulated
   * - ``unit_mismatch``
     - Unit current mismatch, sigma (%)
     - at most 0.5
     - 0.262 (mean of 30 samples)
     - n/a
     - n/a
     - met
     - extracted array
   * - ``tail_rtn_drop``
     - Worst tail_rtn drop between units (mV), own row
     - at most 0.1
     - 0.0423
     - 0.0423
     - 0.0423
     - met
     - extracted array
   * - ``binary_weights``
     - Binary weight error (LSB), own row
     - at most 0.5
     - 0.02245
     - 0.3728
     - 0.3329
     - met
     - extracted array
   * - ``mid_coupling``
     - Coupling of g_mid to its phase wires, stretch (fF), own row
     - at most 0.35, stretch
     - 0.1268
     - 0.1268
     - 0.1268
     - stretch, met
     - extracted array

Other checks of the same run:

.. list-table::
   :header-rows: 1
   :widths: 12 8 6 40

   * - Configuration
     - Check
     - Status
     - Items
   * - dac_array
     - drc
     - pass
     - dac_array: no violation
   * - dac_array
     - lvs
     - pass
     - dac_array: 216 devices and 186 ports match
   * - dac_array
     - pex
     - pass
     - dac_array: 2735 fF and 0 resistors of wiring in build/signoff/dac_array/netlists/dac_array.spice
   * - dac_array
     - faults
     - pass
     - tail_rtn_end_feed: caught by spec:tail_rtn_drop: 0.1358 mV (at most 0.1) at tt; 3 values from 0.1358 to 0.1358, 3 outside
