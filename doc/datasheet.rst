Mondra datasheet
================

Mondra is a 10-bit mixing current DAC on IHP SG13G2 that builds a replica of the transmitter
leakage in shunt with the receiver input of a low-band FDD transceiver. Its 8 mA tail is split
into 31 thermometer units of 32 LSB and five binary cells of 16 to 1 LSB. Each cell switches its
tail current to outp, outn or the transformer center tap with four 25% LO phases, so one cell
serves I, Q or both. The two words are sign-magnitude codes over a square set of
|I|, |Q| <= 1023 LSB.

The unit array is drawn and extracted (capacitance only); the LO path, the cell drivers and the
tail bias are schematics with junction areas and estimated wire loads. Every whole-core figure
below is simulated with the extracted array inside those schematics.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ck_p, ck_n
     - in
     - 2 GHz differential clock, rail to rail
   * - reset_n
     - in
     - holds the divider in reset; release it while ck_p is low
   * - iref
     - in
     - 100 uA reference into the tail mirror
   * - sel_i[35:0], sel_q[35:0]
     - in
     - cell selection; cells 0 to 30 are the units, 31 to 35 the binary cells from 16 LSB down
   * - sign_i, sign_q
     - in
     - signs of the I and Q words, high for negative
   * - load
     - in
     - registered on the rising edge of lo_tx270 (150 ps setup, 0 ps hold); the new Q bits
       and sign act from the next ph90, the new I bits and sign from the next ph180
   * - outp, outn
     - out
     - differential current into the transformer secondary
   * - ct
     - inout
     - transformer center tap, the return of the MID switches
   * - tail_rtn
     - inout
     - common source of the tails, to ground through the package inductance
   * - lo_tx0, lo_tx90, lo_tx180, lo_tx270
     - out
     - shared 25% LO phases for the transmitter's last buffer
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground

Operation
---------

The divider starts from reset, so ph0 is always the first phase after reset_n rises and every
run has the same LO phase. A selection word may change at any time away from a strobe's closing
edge. One load pulse, one LO cycle wide, is registered by lo_driver, which then opens strobe_q
during the next ph0 and strobe_i during the next ph90. Each line therefore changes only while it
is low, and no pulse is cut (code_step bench).

Results
-------

The figures come from the clean-clone CI run (signoff run) at commit 7b8adc8, at tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C), with the extracted array. The skew over
mismatch at ss_cold and ff_hot comes from make skew-mismatch on the same circuits (605e83a).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Full-scale I-only fundamental of i(outp) - i(outn) (mA)
     - at least 6.0
     - 7.57
     - 7.30
     - 7.41
   * - Quadrature skew (deg)
     - within 5
     - -0.20
     - -0.16
     - -0.15
   * - Quadrature skew over 6 mismatch samples (deg)
     - within 5
     - -0.69 to 0.73
     - -1.64 to 1.19
     - -0.64 to 0.53
   * - Unit current mismatch, mean sigma of 30 samples (%)
     - at most 0.5
     - 0.262
     -
     -
   * - Binary weight error (LSB)
     - at most 0.5
     - 0.022
     - 0.373
     - 0.333
   * - Parallel output resistance (ohm)
     - at least 1000
     - 7581
     - 8866
     - 6284
   * - Parallel output capacitance (fF)
     - reported
     - 287
     - 291
     - 288
   * - Output noise at 1.04 GHz, estimate from .noise (pA/rtHz)
     - at most 30
     - 22.3
     - 21.2
     - 23.2
   * - Power, one load in eight LO cycles (mW)
     - at most 28 at tt
     - 25.45
     - 21.13
     - 31.07
   * - Single-tone cancellation of a 3.0 mA tone (dB)
     - 45 at tt, 40 at each corner
     - 62.8
     - 61.0
     - 62.0
   * - Single-tone cancellation, calibrated nearest code alone (dB)
     - none
     - 43.5
     - 34.5
     - 36.7
   * - Drain-current width of unit 0 (ps)
     - 250 planned
     - 260
     - 247
     - 252
   * - Tail-drain excursion of unit 0 (mV)
     - 50 planned
     - 136
     - 116
     - 122

The power at ss_cold and ff_hot is from make skew-mismatch's nominal runs; the row is judged at
tt alone. The selection logic is not built, and its power is not counted yet.

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise in the
held I+ state. The wideband cancellation and the model agreement need the model, which is not
built yet. The 1.8 GHz stretch fundamental at ss_cold is zero, because the LO path cannot pass
139 ps phases at that corner.

Port from the reference design
------------------------------

The design follows the 65 nm canceller of the IEEE Journal of Solid-State Circuits paper on
active transmitter cancellation with a shared antenna interface (August 2017), Sections II
and III.B. We changed the following:

- The carrier is 1.0 GHz, below the 1.3 GHz of the reference's measurements (Section IV.A),
  because 130 nm gate edges of 30 to 45 ps take too large a share of a 25% pulse at higher
  carriers. The 1.8 GHz stretch row shows the limit.
- The supply is 1.2 V on sg13_lv devices, with 1.08 V at the slow corner. The unit tails are
  40 by 2.5 um, enough area for 0.26% matching with 80 mV less overdrive than a 4 um tail, which
  the 6 um switches take as headroom; the switches stay at minimum length.
- MID is driven at the same logic depth as the phase switches from complement lines made in
  lo_driver, where the reference's NAND-based MID was one gate deeper.
- The tail bias has a replica switch in its diode branch, which holds the tail current within
  1% over corners.
- The transmitter's last LO buffer is a copy on its own supply in the testbenches, fed from the
  same shared buffers, so the transmit and replica phase noise stay correlated.
