Power
=====

The power row is judged at tt with the core at full scale, I only, and one load in every eight LO
cycles. The tails take 8 mA from vct, and everything else runs from vdd: the LO path at 2 GHz, the
six lines past the 36 cell drivers, and the cell drivers themselves with the switch gates that
they charge. Each block is measured with benches/blocks/power.sp, which wires the core exactly as
circuits/mondra.spice does but puts a zero-volt source in the supply of every block. It weighs two
quiet LO cycles and two cycles that hold a load 3 to 1, as the fullscale bench does, so its sum can
be compared with fullscale.power_mw.

Breakdown
---------

All figures are at tt (1.2 V, 27 C). The first column is the landed design (57e0d77) with 4 fF on
each switch gate wire, the second the revision a303e7e with 8 fF, both on the schematic with
junction areas and wire estimates. The third is the drawn and extracted array (commit 605e83a,
make power): the array's gate wires come from the extraction, the cell drivers keep 3 fF for the
wire outside the array, and the six LO lines carry 105 fF each for the floorplan's 700 um.

.. list-table::
   :header-rows: 1

   * - Block
     - 57e0d77 (mW)
     - a303e7e (mW)
     - extracted, 605e83a (mW)
   * - lo_divider
     - 0.87
     - 0.87
     - 0.87
   * - lo_buffer, shared
     - 1.07
     - 1.03
     - 1.03
   * - lo_driver with its six lines and two strobe lines
     - 8.17
     - 6.61
     - 6.93
   * - 36 cell drivers with the switch gates and gate wires
     - 8.07
     - 7.31
     - 7.05
   * - tail_bias and the 100 uA reference
     - 0.12
     - 0.12
     - 0.12
   * - Tails, from vct
     - 9.57
     - 9.42
     - 9.43
   * - Sum (power bench)
     - 27.87
     - 25.37
     - 25.43
   * - fullscale.power_mw (fullscale bench)
     - 27.92
     - 25.39
     - 25.45 (clean-clone CI run at 7b8adc8)

The power bench is ``tools/blockrun benches/blocks/power.sp tt`` on each commit's circuits; for
the third column make power builds a metered copy of circuits/mondra.spice around the extracted
array. The two loads in eight cycles (strobes, sign and data latches) cost 0.21 mW in 57e0d77,
0.39 mW in a303e7e and 0.40 mW extracted, because the strobe drivers and the latch inputs are
larger.

What changed
------------

* The unit switches went from 12 um to 6 um. A shorter, wider tail (40/2.5 um in place of
  26/4 um) has 80 mV less overdrive, which the switches take as headroom, so the tail drain
  still sits 75 mV above Vdsat at ss_cold. The unit mismatch rose from 0.17% to 0.27% (30
  samples at tt) and the output noise from 20.1 to 23.4 pA/rtHz at ff_hot.
* Each switch gate now carries about 10 fF of switch and 8 fF of wire, against 20 fF and 4 fF
  before, and the last stage of each cell driver is about 15% smaller.
* The phase and MID line inputs of a cell driver are 3.8 fF and 5 fF, against 4.7 fF and
  6.3 fF, and the three stages of lo_driver's last buffer are 0.7 of their old size.

Budget
------

The whole core takes 25.4 mW at tt on the extracted array, against the 26.5 mW that leaves room for
the selection logic. The drawn gate wires inside the array (30 um on average, 44 um at most) took
the place of the 8 fF estimate, and the cell drivers went from 8 fF to 3 fF of their own wire, so
the cell drivers' share fell by 0.26 mW, while the longer LO lines of the floorplan added 0.32 mW
to lo_driver. That leaves 2.6 mW of the 28 mW row for the selection logic, against its 1 mW
budget. The selection logic is not built, and its routed power is not in these figures.
