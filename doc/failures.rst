Design failures
===============

Each failure met while building the first whole circuit, with its cause and the fix or the
reason it is still open.

Tail current moved with the corner
----------------------------------

The first tail_bias was a plain diode, 1:2.5 to a unit tail. The array carried 8.11 mA at tt,
7.94 mA at ss_cold and 8.16 mA at ff_hot, because the diode sat at its gate voltage while the
tail drains move with the switch threshold (0.37 V cold, 0.76 V hot). The noise bench needs the
pins within 1% of 8 mA. A replica switch at the unit switch's current density now sits in the
diode branch, so the diode drain follows the tail drains. The array carries 7.98, 8.02 and
7.95 mA at tt, ss_cold and ff_hot (operating point of dac_array and tail_bias alone).

Pins floating in long subcircuit calls
--------------------------------------

In a subcircuit call with about a hundred nodes, ngspice replaced a node named vdd by the value
of the parameter vdd, so every cell past the first few lost its MID gate drive and the array
carried 6.2 mA. Bench nodes are now never named after a parameter (vdd_pin, vct_pin).

Parameter expressions without pi
--------------------------------

ngspice's parameter expressions have no constant pi, and the front end stopped with an
expression error. The expressions now carry 2 pi as a number.

Noise analysis without an AC input
----------------------------------

The first noise run named the reference source as the noise input, and ngspice aborted the
analysis because that source had no AC value. A dedicated source with an AC value of 1 now
serves as the input. It drives only its own resistor.

Cell driver edges narrow the drain-current pulse
------------------------------------------------

The first cell_driver drives each 12 um switch gate with 40 to 45 ps edges. The tail drain
follows the rising switch gate through its overlap capacitance, and while the drain is pulled
back the tail current goes into its capacitance instead of the switches. In the whole circuit
at tt the drain-current pulse is 217 ps wide against 250 ps, and the tail drain moves by
109 mV against the 50 mV target (fullscale bench at tt). The full-scale fundamental still
meets its row (6.80 mA), because a 217 ps pulse keeps 95% of the fundamental of a 250 ps one.
This is open: the fix is either a smaller switch with less gate charge or faster final stages,
and it is left for the polishing step.

LO driver power
---------------

lo_driver takes 9.6 mW at tt in its block testbench against 2.5 mW in its budget. Six lines of
300 fF cost 3.5 mW alone, because lo_ib and lo_qb toggle twice in each LO cycle, and the last
stage that gives 30 ps edges into them costs most of the rest. The power row is still met at
tt (fullscale bench), so this is left open.

The 1.8 GHz carrier at the slow corner
--------------------------------------

At ss_cold with a 3.6 GHz clock the 139 ps phases do not reach full swing through the LO path
(lo_tx0 peaks at 0.71 V), so the switches never turn on and the stretch row reads no
fundamental (carrier_1g8 bench at ss_cold). This is a stretch row and gates nothing. It stays
open.
