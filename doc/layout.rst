Layout of the unit array
========================

The unit array (dac_array) is drawn by ``layout/dac_array.py``, a KLayout script that draws one
unit by hand from the kit's nmos PCells, places copies of it and adds the straight wiring. The
unit's sizes are six constants at the top of the script, and every position follows from them
and from the PCells' own drawing. ``make layout`` writes ``build/layout/dac_array.gds``, which is
never committed. ``make layout-plot`` draws the picture below from that GDS with
``tools/plot_layout.py`` (the two tail_rtn planes are hidden in it).

.. image:: dac_array_layout.png

Floorplan
---------

The array is a grid of 3 rows by 11 columns of 21.0 x 21.6 um slots inside a ring of dummy
slots, with an 8 um band at each short end. It measures 289 x 99 um.

- Unit 0 is at the centre slot (row 1, column 5). The other 30 units take the 15 point-symmetric
  pairs of slots.
- The binary slot is at the top-left corner (row 0, column 0), paired with a dummy slot at the
  bottom-right corner.
- Each slot holds the tail at its ptap side, then the tail drain bar, the five switches, their
  gate contacts and the output lines. The top row faces up. The middle and bottom rows are
  mirrored and face down, so every switch faces the edge where its gate wires leave.
- The ring has dummy slots of full width at both ends of each row and slots without output lines
  (17.2 um) above and below the grid. Every terminal of a dummy is tied to tail_rtn, and LVS drops
  them as shorted devices.
- outp, outn and ct run straight over each row on Metal2, 0.8 um wide and 0.8 um apart, in the
  order ct, outp, outn from the gate contacts. ct next to the gate pads takes their coupling, so
  outp and outn see the same load. Every switch drain strip runs up through all three lines and
  drops to its own line through the same two Via1 cuts in every unit.
- The three rows' lines, vtail and vss meet on Metal3 straps in both end bands, where their pins
  are.

Binary slot
-----------

The binary slot has the units' width and heights, with four tail columns and a row of five switch
groups, one for each cell.

- The 16 and 8 LSB tails are two fingers and one finger of a unit tail, side by side.
- The 4 LSB finger (5.53 um) has the third column to itself. The 2 and 1 LSB fingers (3.005 and
  1.59 um) are stacked in the fourth column and share its poly. All three are wider than their
  share of a unit finger against the narrow-width effect, and together they no longer fit in
  one column of the unit's 10 um.
- Every tail drain runs on Metal2 from its drain strip to below its switch group and then rises
  straight to the group's bar. The runs lie at three heights, and no rise crosses a higher run,
  which the script asserts.
- The five switches of a cell share one diffusion, one finger each (3, 1.5, 0.95, 0.52 and
  0.25 um wide from 16 to 1 LSB).

Placement order
---------------

The units take their slots in the order in which the code turns them on. Unit 0 is at the
centre, and the pairs follow by distance from it, the first unit of each pair alternating between
the upper-left half and the lower-right half. The centroid of every code therefore stays within
half a slot of the centre.

.. list-table::
   :header-rows: 1

   * - Cells
     - Slots (row, column)
   * - 0
     - (1, 5)
   * - 1, 2
     - (1, 4), (1, 6)
   * - 3, 4
     - (2, 5), (0, 5)
   * - 5, 6
     - (0, 4), (2, 6)
   * - 7, 8
     - (2, 4), (0, 6)
   * - 9 to 14
     - (1, 3), (1, 7), (2, 7), (0, 3), (0, 7), (2, 3)
   * - 15 to 20
     - (1, 8), (1, 2), (0, 2), (2, 8), (2, 2), (0, 8)
   * - 21 to 26
     - (1, 1), (1, 9), (2, 9), (0, 1), (0, 9), (2, 1)
   * - 27 to 30
     - (1, 10), (1, 0), (0, 10), (2, 0)

Gate wires
----------

Each wire runs straight from its switch's gate contact to a pin at the array edge. The top row's
wires leave at the top edge, the other two rows' at the bottom edge, so the middle row's wires
pass over the bottom row. The cell drivers are planned as one row along each long side, 15 at
the top (10 units and the 5 binary cells) and 21 at the bottom.

- The switches of a unit are placed ip, in, mid, qn, qp. Each phase wire runs on Metal3 0.75 um
  to one side of its gate contact. The wires passing from the middle row take the other side, so
  over the bottom row the order is ip, ip, in, in, qn, qn, qp, qp with the two cells alternating,
  and every I wire and its Q twin have mirror-image neighbours.
- g_mid runs on Metal4, 4 um from the nearest phase wire, and Metal5 is opened 2 um wide above
  it, which keeps its capacitance near that of a Metal3 wire.

Wiring capacitance of the gate wires from the extracted netlist (``signoff extract
signoff/dac_array.toml``, Magic, typical, wire only):

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn length (um)
     - ip, in, qn, qp (fF)
     - mid (fF)
     - To own g_mid, ip/in/qn/qp (fF)
   * - 4, top row
     - 22.2
     - 3.20, 3.46, 3.48, 3.23
     - 3.68
     - 0.003, 0.032, 0.024, 0.000
   * - 3, bottom row
     - 22.2
     - 3.31, 3.42, 3.43, 3.34
     - 3.60
     - 0.003, 0.021, 0.011, 0.000
   * - 0, middle row
     - 43.8
     - 5.84, 5.78, 5.73, 5.87
     - 6.23
     - 0.003, 0.036, 0.080, 0.008
   * - 31, 16 LSB
     - 22.2 to 26.2
     - 5.18, 7.30, 5.67, 7.76
     - 4.54
     - 0.016, 0.077, 0.224, 0.023

The mean over all 180 gate wires is 4.5 fF. Of a unit's phase wire, 0.4 to 1.7 fF is coupling to
other gate wires, mostly to the same phase of the passing cell. The wire from a driver to the
array edge is not drawn; it is estimated at 20 um of Metal3 and 2.8 fF, 1 fF for the centre columns
to 5 fF at the ends of the 21-driver row.

The gate_wires bench of ``signoff/dac_array.toml`` prints the coupling of unit 0's g_mid to its
four phase wires, 0.13 fF, as a stretch row against 0.35 fF.

Tail return
-----------

tail_rtn is a Metal5 plane and a TopMetal1 plane over the whole array, tied by a TopVia1 every
3 um and fed from a 10 um TopMetal2 pad at the centre, where its pin is. Each slot reaches the
planes through a Via2 to Via4 stack at each end of its source strap. Both planes have a 3 um
hole at every inner slot corner, because the kit allows no plate wider than 30 um without a slit.

The script solves the potential of the two planes on a 0.5 um grid with the sheet resistances
of the kit's typical ITF file (Metal5 0.088, TopMetal1 0.018 ohm per square). Each cell draws its
share of 8 mA at its two stacks, in proportion to the W/L of its tails. The tail_rtn bench of
``signoff/dac_array.toml`` takes those tails from the extracted netlist, and ``make layout`` from
the drawn sizes. The worst drop between two units is 0.042 mV. The project's own row holds it
to 0.1 mV, and the planted fault ``tail_rtn_end_feed`` moves the feed pad to the left end of the
array, where the drop is 0.136 mV and the row fails.

vtail carries no DC current and runs as one Metal1 and Metal2 line under each row of tails, joined
by the end straps.

Checks
------

``signoff run signoff/dac_array.toml`` runs the kit's KLayout DRC deck (no density or antenna
rules, since this is a block), LVS by Magic and netgen against ``circuits/dac_array.spice``, the
capacitance extraction, the unit_mismatch and binary_weights rows, the drop row and the planted
fault.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck
     - 0 errors
   * - LVS
     - 216 devices and 186 ports match; the 33 dummy slots are dropped as shorted devices
   * - Wiring capacitance (Magic)
     - 2,735 fF in all
   * - unit_mismatch, 30 samples at tt
     - mean sigma 0.262% (at most 0.5), 0.18 to 0.33% per sample, 249 uA a unit
   * - binary_weights, tt, ss_cold, ff_hot
     - 0.022, 0.373 and 0.333 LSB (at most 0.5)
   * - tail_rtn_drop
     - 0.042 mV (at most 0.1)
   * - mid_coupling (stretch)
     - 0.127 fF (at most 0.35)
   * - tail_rtn_end_feed fault
     - caught: 0.136 mV on the patched copy

Every result in the table is from ``signoff run signoff/dac_array.toml -j 2 --out
build/sim/array`` at commit 587a66e, which ended in SIGNOFF PASS. The weights of the five binary
cells at each corner are listed in the design failures, under "Binary cells short of their
weights".

Whole core on the extracted array
---------------------------------

``signoff/mondra.toml`` gives dac_array its layout with parasitics "c", so every whole-core bench
simulates the extracted array. The fullscale bench ran at tt once on it and once with
``--schematic`` (``signoff sim signoff/mondra.toml fullscale --corner tt --samples 0 -j 1``, commit
403c84c, tail_bias from helper/circuit f977438). The schematic run has no wire load on the array,
since its estimated capacitors are gone from ``circuits/dac_array.spice``. The cell driver's own
4 fF a gate stands for the wire from the driver to the array edge in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - fund_i_ma
     - 7.120
     - 7.295
   * - fund_q_ma
     - 6.983
     - 7.033
   * - skew_deg
     - 2.10
     - 1.70
   * - power_mw
     - 26.81
     - 27.64
   * - pulse_width_ps
     - 248.6
     - 252.9
   * - drain_excursion_mv
     - 108.3
     - 113.6

The drawn gate wires add 0.83 mW. Their slower edges widen unit 0's current pulse by 4 ps, which
raises the I fundamental by 2.5%.

Every cell's tail drain is a net of the array (drain0 to drain35), so whole-core benches probe
unit 0's drain as v(xdut.xarray.drain0) on the schematic and on the extracted array alike. At
first the drain was internal to the cell subcircuit, and signoff rewrote a probe
v(xarray.xcell0.drain) in a deck that places the array itself but not
v(xdut.xarray.xcell0.drain) in the whole-core decks, which then stopped with "no such vector"
on the extracted array. The figures in the table above come from a copy whose decks read the
extracted name.
