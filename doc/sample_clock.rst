Sample clock and load toggle
============================

The core makes select's sample clock itself, so no standard cell runs at the LO rate.
circuits/sample_clock.spice divides lo_tx270 by 8 with a twisted ring of four registers, and the
inverted slave of the first register drives the clk_fs pin through one inverter. clk_fs is a 50%
clock at 125 MHz whose rising edge follows a rising edge of lo_tx270 by d1, so every sample starts
at the same point of the LO cycle.

Each register is a clocked-inverter master and slave. lo_tx270 drives one small inverter (1 um
NMOS, 2 um PMOS), and two more inverters make the register clock and its inverse, so the shared LO
node carries 3 um of gate for the whole ring. The other three phases carry dummy gates that copy
that input and the arming gate's input on lo_tx90, so the four LO phases stay balanced. The two
inverters add 65 to 130 ps to d1, which the load window can afford, whereas 16 um of register
clocks on every LO phase cost strobe_q its width at ss_cold (see the failure notes).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - lo0, lo90, lo180, lo270
     - in
     - the shared LO phases (lo_tx0 to lo_tx270); lo270 clocks the ring, lo90 arms it
   * - reset_n
     - in
     - low clears the ring and the arming latch, so clk_fs is low and still
   * - clk_fs
     - out
     - 125 MHz sample clock to select

Start-up
--------

While reset_n is low the divider holds its state but lo_tx270 keeps pulsing, and its first pulse
after the release can come within 50 ps of reset_n. The ring is therefore armed on the first lo_tx90
pulse after the release, which comes 500 ps away from either lo_tx270 edge. A static latch (run)
is set by that pulse and cleared by reset_n, and until it is set the first register takes zero.
The registers themselves are cleared by reset_n, so the ring is all zeros through reset and shifts
zeros until it is armed. The first lo_tx270 edge after the arming pulse (E1) then sets the first
register, clk_fs rises after E1, falls after E5 and rises again after E9.

The arming path (the latch, the feed gate and the first register's master) has to settle inside
the 500 ps from lo_tx90 to E1, and the register's slave has to follow within the lo_tx270 high
time. At ss_cold that is the tightest timing of the block.

Load toggle
-----------

load is a level that select toggles once a sample. lo_driver takes it in a latch (load_reg) that
is open while lo_tx180 is high and closes as lo_tx270 rises, and a register (load_prev) takes the
latch's value on the next rising edge of lo_tx180. A toggle that reaches the pin before ph180
passes the latch as it opens, and a later one passes as it arrives, so the latch's output changes
only in ph180 or ph270. The XOR of the two, armed, is then high until just after strobe_i closes
in the next cycle, and in that time strobe_q opens during ph0 and strobe_i during ph90. Each strobe
gate is a NAND of its phase and armed. The latch and the register are cleared by reset_n, and a
cycle without a toggle opens no strobe.

Timing per corner
-----------------

Sample clock, from ``tools/blockrun benches/blocks/sample_clock.sp CORNER`` at commit 4347abd
(divider, shared buffer and lo_driver as in the core, 10 fF on clk_fs). d1 is taken at half swing
at the core's lo_tx270 and clk_fs nodes, E9 onwards, and the first-edge figure after E1.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - d1, lo_tx270 rising to clk_fs rising (ps)
     - 333
     - 209
     - 151
   * - lo_tx270 rising to clk_fs falling (ps)
     - 421
     - 262
     - 187
   * - First clk_fs rise after E1 (ps)
     - 333
     - 209
     - 152
   * - Duty cycle
     - 0.511
     - 0.507
     - 0.505
   * - Power of the sample clock (mW)
     - 0.120
     - 0.152
     - 0.195

The late release (reset_n 150 ps later, 30 ps before ck_p rises) gave the same first rise at
every corner. At slow transistors, 1.08 V and 125 C (tools/blockrun's ss_hot), d1 was 330 ps.

Load latch at the load pin, from ``tools/blockrun benches/blocks/load_reg.sp CORNER`` at commit
4347abd. The pin is driven through 1 kohm with 50 ps edges. Setup is the shortest lead of a load
edge on the lo_tx270 edge, where lo_tx180 falls, at which the latch takes the new value with its
output at half swing within 100 ps of that edge, which leaves the arming gate 150 ps before lo_tx0
rises. Hold is the shortest lag of the next load edge at which the latch keeps the value.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Setup, rising and falling load (ps)
     - 122, 97
     - 83, 59
     - 67, 39
   * - Hold, rising and falling load (ps)
     - -74, -94
     - -53, -79
     - -37, -65
   * - lo_tx180 rising to output, load already at the pin (ps)
     - 157
     - 102
     - 74

At ss_hot the setup was 122 and 94 ps, the hold -72 and -95 ps and the delay 157 ps.

lo_driver, from ``tools/blockrun benches/blocks/lo_driver.sp CORNER`` at commit 244ac12, with
ideal phases of 25 ps edges. Every run gave exactly one strobe_q and one strobe_i for each of the
two toggles, none in the cycles between, and the sign swaps with every slot right and every swap
width error under 0.8 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - lo_tx180 rising to load_reg or load_reg_b at half swing (ps)
     - 145
     - 94
     - 72
   * - armed settled ahead of lo_tx0 rising (ps)
     - 173
     - 289
     - 335
   * - armed cleared after lo_tx90 falls (ps)
     - 351
     - 229
     - 168
   * - armed cleared ahead of the next lo_tx0 (ps)
     - 149
     - 271
     - 332
   * - lo_driver power, one toggle in eight cycles (mW)
     - 6.27
     - 7.87
     - 9.86

At ss_hot the same four timing figures were 147, 164, 356 and 145 ps. Reset, asserted again with
both signs loaded high, cleared both sign latches in 71 to 139 ps at the four corners.

In the whole core, code_step (``signoff sim signoff/mondra.toml code_step --corner CORNER`` at
commit 4347abd, extracted array, and ``--corner ss_cold --at temp=125`` for slow transistors at
1.08 V and 125 C) gave these strobe widths at half swing, and every slot of cells 0 and 20 right:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
     - ss, 1.08 V, 125 C
   * - strobe_q, first and second toggle (ps)
     - 258, 259
     - 270, 269
     - 257, 257
     - 241, 243
   * - strobe_i, first and second toggle (ps)
     - 260, 260
     - 270, 270
     - 257, 257
     - 245, 244
   * - Peak of the first strobe_q (V)
     - 1.11
     - 1.23
     - 1.34
     - 1.09

The latch's own bench leaves out the LO path: lo_tx180 falls more slowly there, and a rising
toggle reaches armed two gates after the latch's output. The load window that select's SDC uses
therefore comes from strobe_write (``tools/blockrun benches/blocks/strobe_write.sp CORNER
load_after_clk_fs=T`` on 745c0e8, the circuit of this note, and the 0.49 ns row from ``signoff
sim signoff/mondra.toml strobe_write`` on the same commit), judged by armed settling 50 ps ahead of
lo_tx0 rising:

.. list-table:: Lead of armed on lo_tx0 (ps), rising and falling toggle
   :header-rows: 1

   * - load after clk_fs (ns)
     - ss_cold
     - ss, 1.08 V, 125 C
   * - 0.41
     - 128, 171
     - 116, 177
   * - 0.44
     - 112, 168
     - 93, 173
   * - 0.46
     - 81, 158
     - 48, 161
   * - 0.49
     - one LO cycle late, 124
     - one LO cycle late, 129

The rising toggle keeps 50 ps of lead up to about 215 ps before the lo_tx270 edge at which the
latch closes, and the SDC takes 250 ps. With d1 between 150 and 340 ps, a toggle launched by
clk_fs must reach the load pin within 0.41 ns at every corner, and the hold side is met by any
arrival after the clk_fs edge. The strobe_write rows of signoff/mondra.toml hold 0.41 ns, and
0.46 ns with any lead, at ss_cold, -40 and 125 C.

Effect on the core
------------------

The sample clock, the load latch and the register load the shared LO nodes, and lo_driver's dummy
gates balance that load over the four phases. fullscale's nominal runs in the clean-clone CI run
at commit 2b347f3 (extracted array) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Full-scale I-only fundamental (mA)
     - 6.94
     - 7.60
     - 7.48
   * - Quadrature skew (deg)
     - 0.03
     - 0.02
     - -0.04
   * - Power (mW), row at tt
     - 21.35
     - 25.94
     - 31.74
