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

load is a level that select toggles once a sample. lo_driver registers it on lo_tx270 (load_reg)
and registers that again on the next lo_tx270 edge (load_prev). The two differ for exactly one LO
cycle after every toggle, and that cycle opens strobe_q during the next ph0 and strobe_i during
the ph90 after it. Each strobe gate is the phase ANDed with the XOR of the two registers in a
single stage, so only the first register has to settle inside the lo_tx270 pulse before lo_tx0
rises. Both registers are cleared by reset_n, and a cycle without a toggle opens no strobe.

Timing per corner
-----------------

Sample clock, from ``tools/blockrun benches/blocks/sample_clock.sp CORNER`` at commit 29ea37c
(divider, shared buffer and lo_driver as in the core, 10 fF on clk_fs). d1 is taken at half swing
at the core's lo_tx270 and clk_fs nodes, E9 onwards, and the first-edge figure after E1.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - d1, lo_tx270 rising to clk_fs rising (ps)
     - 336
     - 210
     - 153
   * - lo_tx270 rising to clk_fs falling (ps)
     - 424
     - 264
     - 189
   * - First clk_fs rise after E1 (ps)
     - 336
     - 211
     - 153
   * - Duty cycle
     - 0.511
     - 0.507
     - 0.504
   * - Power of the sample clock (mW)
     - 0.120
     - 0.152
     - 0.195

The late release (reset_n 150 ps later, 30 ps before ck_p rises) gave the same first rise at
every corner.

Load register at the load pin, from ``tools/blockrun benches/blocks/load_reg.sp CORNER`` on
circuits/lo_driver.spice as committed in 709084a and unchanged since. The pin is driven through 1 kohm with 50 ps edges.
Setup and hold are the shortest lead and lag of a load edge on the lo_tx270 edge at which the
register still takes the new value with a clock-to-output within 10% of its nominal figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Setup, rising and falling load (ps)
     - 167, 142
     - 111, 97
     - 88, 71
   * - Hold, rising and falling load (ps)
     - -95, -68
     - -67, -47
     - -49, -39
   * - Clock to output (ps)
     - 153
     - 100
     - 74

lo_driver, from ``tools/blockrun benches/blocks/lo_driver.sp CORNER`` on the same lo_driver. Every run gave exactly one
strobe_q and one strobe_i for each of the two toggles, none in the cycles between, and the sign
swaps with every slot right.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - lo_tx270 rising to load_reg at half swing (ps)
     - 158
     - 106
     - 83
   * - load_reg settled ahead of lo_tx0 rising (ps)
     - 93
     - 144
     - 168
   * - load_prev settled ahead of the next lo_tx0 (ps)
     - 101
     - 151
     - 171
   * - lo_driver power, one toggle in eight cycles (mW)
     - 6.24
     - 7.84
     - 9.82

In the whole core the first strobe after a toggle is the narrowest, because the load register's
output reaches the strobe gate shortly before lo_tx0 rises. code_step (``signoff sim
signoff/mondra.toml code_step --corner CORNER`` at commit 52b3506, extracted array) gave these
strobe widths at half swing, and every slot of cells 0 and 20 right:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - strobe_q, first and second toggle (ps)
     - 210, 232
     - 264, 264
     - 252, 253
   * - strobe_i, first and second toggle (ps)
     - 221, 234
     - 264, 264
     - 251, 253
   * - Peak of the first strobe_q (V)
     - 1.01
     - 1.23
     - 1.34

The load window that select's SDC uses follows from these figures. With d1 between 150 and 340 ps
and 170 ps of setup, a toggle launched by clk_fs must reach the load pin within 0.49 ns at every
corner, and the hold side is met by any arrival after the clk_fs edge.

Effect on the core
------------------

The sample clock and the second load register load the shared LO nodes, and the second register
toggles every LO cycle. fullscale (``signoff sim signoff/mondra.toml fullscale --corner CORNER
--samples 0`` at commit 52b3506, extracted array) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Full-scale I-only fundamental (mA)
     - 6.96
     - 7.63
     - 7.41
   * - Quadrature skew (deg)
     - -0.25
     - -0.27
     - -0.36
   * - Power (mW), row at tt
     - 21.32
     - 25.92
     - 31.62

Before the load toggle and the sample clock, the clean-clone CI run at 7b8adc8 gave 7.57 mA,
-0.20 degrees and 25.45 mW at tt, and 7.30 mA at ss_cold. At ss_cold the same transient without
the sample clock instance gave 7.09 mA and a drain-current pulse of 240 ps, against 6.96 mA and
236 ps with it. The sample clock's LO loading therefore costs about 2% of the fundamental there.
The other 3% came with the load toggle in lo_driver (709084a), which was not separated further.


cancel_tone at tt (``signoff sim signoff/mondra.toml cancel_tone --corner tt`` at commit 408d6e2,
three simulations at a time) gave 50.4 dB after the corrective step and 40.5 dB on the first
pass, against 62.8 dB and 43.5 dB in the clean-clone CI run at 7b8adc8. The row (45 dB) is met,
but the cause of the lost 12 dB has not been found yet.
