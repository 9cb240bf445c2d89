.. Written by tools/results_table.py from /tmp/ci/build/signoff/*/report.json; do not edit by hand.

Run: clean-clone .ci/run (make test: signoff run on signoff/mondra.toml and signoff/dac_array.toml) at commit 297af83. ``signoff run signoff/mondra.toml`` ended SIGNOFF OPEN (report of 2026-12-22 05:57 UTC, signoff 1.6c). ``signoff run signoff/dac_array.toml`` ended SIGNOFF PASS (report of 2026-12-22 05:17 UTC, signoff 1.6c).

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
     - 7.604
     - 6.939
     - 7.479
     - met
     - schematic with the extracted array
   * - ``quadrature_skew``
     - Quadrature skew (deg)
     - within ±5
     - 0.0188
     - 0.03252
     - -0.04241
     - met
     - schematic with the extracted array
   * - ``unit_mismatch``
     - Unit current mismatch, sigma (%)
     - at most 0.5
     - 0.262 (mean of 30 samples)
     - n/a
     - n/a
     - met
     - schematic with the extracted array
   * - ``output_resistance``
     - Parallel output resistance (Ohm)
     - at least 1000
     - 7728
     - 1.374e+04
     - 6289
     - met
     - schematic with the extracted array
   * - ``output_capacitance``
     - Parallel output capacitance (fF)
     - reported
     - 286.1
     - 292.2
     - 287.2
     - stretch, measured on the schematic
     - schematic with the extracted array
   * - ``output_noise``
     - Output noise at 1.04 GHz, .noise estimate (pA/rtHz)
     - at most 30
     - 22.35
     - 21.22
     - 23.18
     - met
     - schematic with the extracted array
   * - ``power``
     - Power, full scale (mW)
     - at most 28
     - 25.94
     - n/a
     - n/a
     - met
     - schematic with the extracted array
   * - ``cancellation``
     - Ten-tone cancellation after predistortion (dB)
     - at least 45
     - 67.38
     - 66.32
     - 67.22
     - met
     - model
   * - ``cancellation_stretch``
     - Ten-tone cancellation, stretch (dB)
     - at least 50, stretch
     - 67.38
     - 66.32
     - 67.22
     - stretch, met on the schematic
     - model
   * - ``carrier_1g8``
     - Fundamental at a 1.8 GHz carrier, stretch (mA)
     - at least 5, stretch
     - n/a
     - 5.78e-06
     - n/a
     - stretch, missed on the schematic
     - schematic with the extracted array
   * - ``tone_cancellation_typical``
     - Single-tone cancellation at tt (dB)
     - at least 45
     - 57.47
     - n/a
     - n/a
     - met
     - schematic with the extracted array
   * - ``tone_cancellation``
     - Single-tone cancellation (dB)
     - at least 40
     - 57.47
     - 59.38
     - 60.93
     - met
     - schematic with the extracted array
   * - ``quadrature_skew_mismatch``
     - Quadrature skew over mismatch (deg)
     - within ±5
     - -0.6998 to 0.5807 (6 samples)
     - n/a
     - n/a
     - met
     - schematic with the extracted array
   * - ``model_agreement``
     - Model against transistors, full-scale fundamental (dB)
     - within ±0.5
     - 0.02592
     - 0.138
     - 0.1452
     - met
     - model against the schematic with the extracted array
   * - ``logic_bench``
     - Selection logic testbench, failed checks
     - at most 0
     - 0
     - n/a
     - n/a
     - met
     - RTL around the model (Icarus)
   * - ``logic_reset``
     - Selection logic reset, unknown outputs
     - at most 0
     - 0
     - n/a
     - n/a
     - met
     - RTL around the model (Icarus)
   * - ``logic_setup_slack``
     - Selection logic setup slack (ns)
     - at least 0
     - 0.05201
     - n/a
     - n/a
     - met
     - routed select (OpenROAD)
   * - ``logic_hold_slack``
     - Selection logic hold slack (ns)
     - at least 0
     - 0.1001
     - n/a
     - n/a
     - met
     - routed select (OpenROAD)
   * - ``logic_route_violations``
     - Selection logic routing violations
     - at most 0
     - 0
     - n/a
     - n/a
     - met
     - routed select (OpenROAD)
   * - ``code_step_slots``
     - Word and sign change, wrong or missing slots, own row
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic with the extracted array
   * - ``code_step_pulses``
     - Word and sign change, cut or merged pulses, own row
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic with the extracted array
   * - ``code_step_slots_hot``
     - Word and sign change at ss, 1.08 V, 125 C, wrong or missing slots, own row
     - at most 0
     - n/a
     - 0
     - n/a
     - met
     - schematic with the extracted array
   * - ``code_step_pulses_hot``
     - Word and sign change at ss, 1.08 V, 125 C, cut or merged pulses, own row
     - at most 0
     - n/a
     - 0
     - n/a
     - met
     - schematic with the extracted array
   * - ``strobe_write_late_writes``
     - load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, latch states not written, own row
     - at most 0
     - n/a
     - 0 to 0
     - n/a
     - met
     - schematic
   * - ``strobe_write_late_strays``
     - load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, stray strobes, own row
     - at most 0
     - n/a
     - 0 to 0
     - n/a
     - met
     - schematic
   * - ``strobe_write_late_arm_lead``
     - load at the SDC's latest arrival at ss, 1.08 V, -40 and 125 C, lead of armed on lo_tx0 (ps), own row
     - at least 50
     - n/a
     - 116.2 to 128.4
     - n/a
     - met
     - schematic
   * - ``strobe_write_margin_arm_lead``
     - load 50 ps past the SDC's arrival at ss, 1.08 V, -40 and 125 C, lead of armed on lo_tx0 (ps), own row
     - at least 0
     - n/a
     - 48.04 to 81.24
     - n/a
     - met
     - schematic
   * - ``cell_pulse_release_dip``
     - Release dip of unit 0's tail drain (mV), own row
     - at most 70
     - 25.44
     - 23.32
     - 23.83
     - met
     - schematic with the extracted array
   * - ``model_complex_error``
     - Model against transistors, complex error (%), own row
     - at most 0.3
     - 0.5996
     - 3.051
     - 1.738
     - open, missed
     - model against the schematic with the extracted array
   * - ``select_power``
     - Routed power of select at 125 MS/s (mW), own row
     - at most 1, stretch
     - 1.309
     - n/a
     - n/a
     - stretch, missed
     - routed select (OpenROAD)
   * - ``power_with_select``
     - Power of the core and select, goal
     - at most 28
     - 27.25
     - n/a
     - n/a
     - met
     - formula spec.power + spec.select_power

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
   * - mondra
     - faults
     - pass
     - unit16_early: caught by spec:logic_bench: 12 (at most 0) at tt; mid_one_gate_deeper: caught by spec:cell_pulse_release_dip: 246.952 mV (at most 70) at ff_hot; 3 values from 135.53 to 246.95, 3 outside; noise_stop_ph90: the command exited with 2 and printed 'noise bench gave no figure'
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
     - binary_tail_as_neighbour: caught by spec:binary_weights: 1.3364 LSB (at most 0.5) at ff_hot; 3 values from 0.82937 to 1.3364, 3 outside; tail_rtn_end_feed: caught by spec:tail_rtn_drop: 0.1358 mV (at most 0.1) at tt; 3 values from 0.1358 to 0.1358, 3 outside
