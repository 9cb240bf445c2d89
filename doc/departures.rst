Departures from the plan
========================

The circuit follows the architecture plan except where noted here.

MID lines
---------

The plan gives lo_driver four lines. A MID gate at the same logic depth as the phase gates
needs the complement of the I and Q line pairs, so lo_driver also drives lo_ib
(low while ph0 or ph180 is high) and lo_qb (low while ph90 or ph270 is high). The cell driver's
MID path is one complex gate of these lines and the latch complements, then an inverter. Its
pull-up is two series pairs (lo_ib over data_ib, lo_qb over data_qb) and its pull-down two
separate pairs, one for each line, so an I-only and a Q-only cell release MID at the same time.
The phase paths are a NAND2 and an inverter, so all five gates are two stages from the lines.

Order of the strobes
--------------------

lo_driver takes load in a latch that closes as lo_tx270 rises and then opens strobe_q in the next
ph0 and strobe_i in the next ph90. The plan opens strobe_i first. With this order both strobes
fall inside the one LO cycle for which the latch and the register that follows it differ, and
the Q bits and sign act from ph90, the I bits and sign from ph180 of the same cycle, so I trails
Q by 250 ps.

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

Driver rows of the array
------------------------

The plan suggests a row of 18 cell drivers along each long side of the array. The middle row of
slots faces down with the bottom row, so that the output lines of each row run straight, and its
gate wires leave at the bottom edge. The drivers are therefore planned as 15 along the top edge
(the top row's 10 units and the 5 binary cells) and 21 along the bottom.

Gate wires of the binary cells
------------------------------

The five switches of a binary cell share one diffusion, and ip with qp and in with qn share a
drain strip. Their gate contacts alternate above and below the switches at a 0.51 um pitch, and
the phase wires rise straight from them in the order ip, qp, in, qn, without the mirror-image
neighbours of the units. Neighbouring phase wires of a binary cell couple by 3.1 fF. g_mid of the
binary cells runs on Metal4 beside the group, 0.2 fF or less from any phase wire. The binary
cells together carry 31 of the 1023 LSB.

Limit of the tail_rtn drop
--------------------------

The plan allows 0.2 mV of drop between units. The Metal5 and TopMetal1 planes give 0.042 mV fed
from the centre and 0.14 mV fed from one end, so a 0.2 mV row could not see the feed at the
wrong end. The project's own row holds the drop to 0.1 mV instead. At the settled unit sizes
the tail current moves by 0.79% per mV at ss_cold, so 0.2 mV would take about a third of the
mismatch budget.
