Departures from the plan
========================

The circuit follows the architecture plan except where noted here.

MID lines
---------

The plan gives lo_driver four lines. A MID gate at the same logic depth as the phase gates
needs the complement of the I and Q line pairs, so lo_driver also drives lo_ib
(low while ph0 or ph180 is high) and lo_qb (low while ph90 or ph270 is high). The cell driver's
MID path is an OAI22 of these lines and the latch complements, then an inverter. The phase paths
are a NAND2 and an inverter, so all five gates are two stages from the lines.

Order of the strobes
--------------------

lo_driver registers load on the rising edge of lo_tx270 and then opens strobe_q in the next ph0
and strobe_i in the next ph90. The plan opens strobe_i first. With this order the register has a
whole LO cycle of margin on a load pulse of one cycle, and the Q bits and sign act from ph90,
the I bits and sign from ph180 of the same cycle, so I trails Q by 250 ps.

Split of the LO
---------------

lo_buffer ends in one node a phase, and the core pins lo_tx[3:0] are those nodes. The DAC's last
buffer (inside lo_driver) and the bench's transmit copy both hang on them, so everything before
the split is shared.

Tail bias
---------

tail_bias has a replica switch in its diode branch and therefore a vdd pin. It holds the tail
current within 1% over corners, which the noise bench's guard needs.

Receiver load
-------------

The 50 ohm receiver load is a behavioural element in the bench front end, so that the rout
bench can step it in one transient. It is noiseless, so the noise figure is the core's own.

Tone cancellation
-----------------

The cancel_tone bench runs the leakage and the three calibration runs, takes the nearest code
over the square set, and then one corrective step from the residual measured at that code,
with the calibrated constellation as the slope. The calibration alone leaves 1 to 4% of the
leakage, mostly from the DAC's code-dependent output admittance sharing the tone with the
receiver load. The first-pass figure is printed beside the row's figure.

Own bench
---------

The code_step bench is not in the plan. It changes both words and both signs while the LO runs
and checks every LO slot of two cells, with two rows of the project's own.
