Selection logic
===============

select takes the baseband's I and Q words at the sample rate and drives the core's selection
pins, signs and load. It is one SystemVerilog module (rtl/select.sv) with a single register stage.
On each rising edge of clk_fs it registers the decoded words and toggles load, so every output
leaves straight from a register. The core takes load in a latch that closes as lo_tx270 rises,
sees the toggle, and opens strobe_q and then strobe_i once, which latch the new cells and signs.

Each word is two's complement. Its sign goes to sign_i or sign_q (high for a negative word, low for
zero), and its magnitude m (0 to 1023, with -1024 taken as -1023) sets units k < m / 32 and binary
cell 31 + j from bit 4 - j of m, as benches/core.inc does. The same cell can be set in sel_i and
sel_q at once, and it then carries both.

reset_n is asynchronous. While it is low every sel bit, both signs and load are low. The core opens
no strobe in reset, so its cells keep the word last loaded until the first strobe after the
release loads select's word. The core's sample clock is held by the same reset, so clk_fs is still
when reset_n rises.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_fs
     - in
     - 125 MHz sample clock from the core, lo_tx270 divided by 8
   * - reset_n
     - in
     - asynchronous reset, low drives every sel bit, both signs and load low
   * - word_i[10:0], word_q[10:0]
     - in
     - baseband words, two's complement, launched by the baseband on clk_fs
   * - sel_i[35:0], sel_q[35:0]
     - out
     - cells 0 to 30 are the units, 31 to 35 the binary cells of 16 down to 1 LSB
   * - sign_i, sign_q
     - out
     - high for a negative word
   * - load
     - out
     - toggles on every clk_fs edge out of reset

Timing
------

The constraints are in flow/select.sdc. All of them count from clk_fs at select's pin, taken
as the core's pin. d1 is the delay from lo_tx270 rising to clk_fs rising at the core's pins. The
sample clock's block bench gives 151 ps at ff_hot, 209 ps at tt and 333 ps at ss_cold
(doc/sample_clock.rst), and the SDC takes 150 to 340 ps. lo_tx270 is described to the timer as a
virtual 1 GHz clock whose rising edges come d1 before each clk_fs edge.

**load.** lo_driver takes load in a latch that is open while lo_tx180 is high and closes as
lo_tx270 rises, and a toggle counts for the cycle that edge starts only if armed, the gate behind
the latch, settles before lo_tx0 rises. The setup is therefore taken in the LO path, with
strobe_write: at slow transistors, 1.08 V and 125 C, the slowest crossing, a rising toggle 0.41,
0.44 and 0.46 ns after clk_fs armed 116, 93 and 48 ps ahead of lo_tx0 (128, 112 and 81 ps at
ss_cold), so the circuit keeps 50 ps of lead up to about 215 ps before the lo_tx270 edge, and the
SDC takes 250 ps. The latch's own bench gives a negative hold at every corner (-37 ps at worst,
ff_hot), and the SDC takes 0 ps. A toggle must land inside one LO cycle's safe window, (k - d1 +
hold, k + 1 - d1 - setup) ns after clk_fs, for the same k at both corners, or the strobes move by
a whole LO cycle between corners. k = 0 here, so load must reach the pin within 0.41 ns at d1 =
340 ps and can never be early. The strobe_write rows hold that arrival, and one 50 ps later, at
ss_cold, -40 and 125 C.

k = 1 can't be met with standard cells. It needs the fast-corner arrival above 0.85 ns and the
slow-corner arrival below 1.41 ns, a ratio of 1.66 at most. The slow and fast Liberty views differ
by a ratio of 2.3 in cell delay (a dfrbp clock-to-output and a delay gate, measured with OpenSTA),
and 2.6 with the 5% derates, so hold buffers that lift the fast arrival past 0.85 ns push the slow
one past 2 ns.

k = 0 is met only if the register that launches load sits ahead of the clock tree. Behind the
balanced tree its slow arrival was 0.95 ns (the tree alone took 0.52 ns). The flow therefore moves
that register's clock pin onto the clk_fs net after the tree is built, and the pin constraints
place load beside clk_fs. Its slow arrival is then 0.36 ns, with the register that the flow
sizes up for the 0.41 ns window.

**sel and signs.** The edge that takes load opens strobe_q through the next ph0, 250 to 500 ps
after it, and strobe_i through the ph90 after that. A word may change while a strobe is open,
because the lines it gates are low then. It must therefore settle a latch setup, taken as 150 ps,
before strobe_q closes, which is 0.35 ns after the edge that takes load
and 1.01 ns after clk_fs at d1 = 340 ps. The previous strobes closed most of a sample earlier, so
the hold side is met by any arrival after the clk_fs edge.

**Words and reset.** The baseband launches the words on clk_fs and may use half the sample for its
own logic (input delay 4 ns at most, 0 ns at least). reset_n has no clock edge to meet while it
rises, so its recovery is bounded to 4 ns and its hold side is dropped.

Every path carries a 5% derate, early and late, on cells and nets.

Testbench
---------

benches/logic/select_tb.sv drives select into the real-number model (model/mondra_model.sv) with
its ideal parameters (tests/cases/model_ideal.params). With those parameters the model's output is
the commanded complex word, so each sample is compared with I times the full-scale I phasor plus Q
times the full-scale Q phasor, over 1023, within a quarter LSB. The phasors are read from the
parameter file, not from the model, so a swapped sign or rail shows. The words are:

- zero, and full scale in every quadrant, on one rail and on both, with -1024 on each rail;
- 32 t - 2 to 32 t + 1 for every unit step t, on each rail and with both signs, and with the other
  rail at the complement to 1023, which shares cells;
- pairs that share cells with equal and opposite signs;
- 2000 random pairs from a fixed seed.

A zero word must also give sign 0. Before any of this the testbench holds reset_n low, first with
the clock still and the words unknown, then with the clock running, and counts every output bit
that is unknown (reset_unknowns) or away from MID (a failure).

``make logic`` prints checks, failures and reset_unknowns. At commit 6192caf it gave 2776 checks,
0 failures and 0 reset_unknowns. The planted fault tests/faults/unit16_early.patch turns unit 16
on at 543 instead of 544, and the same testbench then gave 12 failures. Both figures were the same
after the merge with the sample clock (commit e2ce01f).

The same testbench was also run by hand on the routed netlist of ``make flow`` at commit 6192caf
(6_final.v with the kit's Verilog cell models, zero delay, in Icarus). It gave the same 2776
checks, 0 failures and 0 reset_unknowns, so the flow's change to the load register's clock left
the function as it was.

Flow
----

flow/run runs the OpenROAD flow scripts of the chip image with their ihp-sg13g2 platform, in
build/flow, on two threads. Settings (flow/config.mk):

- CORNERS = slow fast, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell views;
- core utilisation 50%, placement density 0.65, load, clk_fs and reset_n together on the left edge;
- no port buffers, so every output pin is driven by its register;
- clock tree with clusters of 8 and buffers every 60 um, which keeps the root within Liberty's
  fanout of 8 (100 um gave a root fanout of 16);
- timing repair after the tree with 50 ps of setup and hold margin;
- tracks at 0.48 um by 0.42 um on Metal1 to Metal5, a global-routing layer adjustment of 0.3, and
  fill cells without decaps.

flow/report.tcl then reads the routed layout with its extracted parasitics and times it at both
corners. It prints the worst slacks, the detailed router's and antenna violations, and the power
at the typical corner (1.2 V, 25 C). For power every word bit toggles with a probability of one
half at each clk_fs edge, as random words do, and OpenSTA carries that activity through the logic.

Figures of the flow bench in the clean-clone run at commit 297af83 (signoff/mondra.toml, bench
flow; at commit e2ce01f, with the window ending at 0.49 ns, ``signoff sim signoff/mondra.toml logic
flow`` took 1 min 56 s wall for both benches and about 2.5 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast (ns), load at the slow corner
     - 0.052
   * - Worst hold slack, slow and fast (ns)
     - 0.100
   * - Routing and antenna violations
     - 0
   * - Slew, capacitance and fanout violations
     - 0
   * - Power at typical, 125 MS/s (mW)
     - 1.31
   * - load arrival at the slow corner (ns), window ends at 0.41
     - 0.358

The power is above the 1 mW that the power budget of the plan gives select, so the project's
stretch row select_power is unmet. The specification's power row counts the core and select
together, and the goal power_with_select holds that sum to 28 mW. By group, the 75 registers take 0.77 mW, the clock tree 0.24 mW and the decode
with its 45 hold buffers 0.29 mW. With the words held still, as in the core's full-scale power
row, the same layout takes 0.72 mW, which is the clock's share. The hold buffers sit on the word
inputs because of the 0 ns minimum input delay. A clock tree with buffers every 100 um had 17
buffers and saved about 0.1 mW, but its root drove 16 loads against Liberty's limit of 8. Port
buffers are off (DONT_BUFFER_PORTS), which saved 0.09 mW and 90 ps on the sel paths in a trial
run. The sum with the core's full-scale power is held by a goal of 28 mW (power_with_select).

Open
----

- select_power (stretch): 1.31 mW against 1 mW (1.30 mW before the load register was sized up for the 0.41 ns window). Registers with a cheaper clock pin (latches closed while
  clk_fs is high, with a multicycle exception to the strobes) or a lower word activity would be
  needed, and neither has been tried.
- The 150 ps latch setup for sel and the signs is an assumption, not a figure of the cell driver.
- The sel paths have 71 ps of slack at the slow corner (sel_q[24] in the run at 297af83), since the SDC's d1 of 340 ps (333 ps at
  ss_cold) leaves them 1.01 ns after clk_fs.
