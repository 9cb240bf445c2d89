.subckt sample_clock lo0 lo90 lo180 lo270 reset_n clk_fs vdd vss

* CLOCK
* lo270 sees one small inverter, and two more make the register clocks. Driving the registers
* straight from lo270 put 16 um of gate on each LO phase, which slowed the strobes enough to lose
* strobe_q at ss_cold.
XMn_clock_in clock_in_b lo270 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the shared LO node
XMp_clock_in clock_in_b lo270 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; light load on the shared LO node
XMn_clock clock clock_in_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; four register clocks and the next inverter
XMp_clock clock clock_in_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2:1 for equal edges
XMn_clock_b clock_b clock vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives four register clocks
XMp_clock_b clock_b clock vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2:1 for equal edges
Cwire_clock clock vss 2f ; 10 um along the four registers
Cwire_clock_b clock_b vss 2f ; 10 um along the four registers

* LOAD BALANCE
* lo270 carries the clock input inverter and lo90 one input of the arming gate. Each phase gets
* copies of what it lacks. The NMOS copies are plain gates, because a stack node between two off
* transistors floats in the operating point, and enough of them made it fail.
XMn_balance_lo0 vss lo0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock input on lo270
XMp_balance_lo0 vdd lo0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock input on lo270
XMn_balance_lo90 vss lo90 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock input on lo270
XMp_balance_lo90 vdd lo90 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock input on lo270
XMn_balance_lo180 vss lo180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock input on lo270
XMp_balance_lo180 vdd lo180 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock input on lo270
XMn_dummy_lo0 vss lo0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of the arming gate input
XMp_dummy_lo0_a dummy_b lo0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the arming gate input
XMp_dummy_lo0_b dummy_b vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the arming gate input
XMn_dummy_lo180 vss lo180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of the arming gate input
XMp_dummy_lo180_a dummy_b lo180 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the arming gate input
XMp_dummy_lo180_b dummy_b vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the arming gate input
XMn_dummy_lo270 vss lo270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; copy of the arming gate input
XMp_dummy_lo270_a dummy_b lo270 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the arming gate input
XMp_dummy_lo270_b dummy_b vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of the arming gate input

* ARMING LATCH
* lo270 keeps pulsing while the divider is in reset, and its first pulse after the release can
* come within 50 ps of reset_n. The ring therefore shifts in zeros until the first lo90 pulse,
* which only comes after the release and 500 ps away from any lo270 edge. run rises there and
* stays high until reset_n falls, and hold_b is its complement.
XMn_set_phase set_b lo90 set_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; arming edge, lo90 to the first register inside 500 ps at ss_cold
XMn_set_reset set_stack reset_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; arming edge, lo90 to the first register inside 500 ps at ss_cold
XMp_set_phase set_b lo90 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the shared LO node
XMp_set_reset set_b reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; light load on the shared LO node
XMn_run_set run set_b run_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static latch, 500 ps to settle
XMn_run_hold run_stack hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static latch, 500 ps to settle
XMp_run_set run set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static latch, 500 ps to settle
XMp_run_hold run hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static latch, 500 ps to settle
XMn_hold_run hold_b run hold_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; arming edge, lo90 to the first register inside 500 ps at ss_cold
XMn_hold_reset hold_stack reset_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; arming edge, lo90 to the first register inside 500 ps at ss_cold
XMp_hold_run hold_b run vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static latch, 500 ps to settle
XMp_hold_reset hold_b reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; static latch, 500 ps to settle
Cwire_hold hold_b vss 1f ; 5 um to the feed gate

* COUNTER
* A twisted ring of four registers. The first register takes the complement of the last, and
* zero while hold_b is high. From the clear state the first edge after run rises sets the first
* register, so clk_fs rises one register delay after that edge and after every eighth edge from
* there, and falls after the fifth. The registers are cleared by reset_n and not by run, because
* a clear from the latch left the ring's loop undefined in the operating point, which then failed
* at ss_cold.
XMn_feed_q4 feed q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; settles within the LO cycle
XMn_feed_hold feed hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; settles within the LO cycle
XMp_feed_q4 feed_stack q4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; arming edge, lo90 to the first register inside 500 ps at ss_cold
XMp_feed_hold feed hold_b feed_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; arming edge, lo90 to the first register inside 500 ps at ss_cold
Xring1 clock clock_b feed reset_n q1 slave1 vdd vss sample_clock_register
Xring2 clock clock_b q1 reset_n q2 slave2 vdd vss sample_clock_register
Xring3 clock clock_b q2 reset_n q3 slave3 vdd vss sample_clock_register
Xring4 clock clock_b q3 reset_n q4 slave4 vdd vss sample_clock_register

* OUTPUT
XMn_out clk_fs slave1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 10 fF of pin and wire, edges near 30 ps
XMp_out clk_fs slave1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 10 fF of pin and wire, edges near 30 ps
.ends sample_clock

* RING REGISTER
* Clocked-inverter master and slave, rising edge. While clear_n is low both latches are set to a
* low d, so q is low and the operating point has one solution whatever the clock level. The slave
* reads the master through three inverters: clock_b lags clock by one inverter, so at each edge
* both latches are briefly open on one side, and the extra delay keeps a new master value from
* running through the slave in that overlap.
.subckt sample_clock_register clock clock_b d clear_n q slave vdd vss
XMp_master_data master_p d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; master settles in the clock low time
XMp_master_clock master clock master_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; master settles in the clock low time
XMn_master_clock master clock_b master_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; armed master settles well before the first edge at ss_cold
XMn_master_data master_n d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; armed master settles well before the first edge at ss_cold
XMn_master_b master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the keeper and the delay
XMp_master_b master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the keeper and the delay
XMp_master_keep_data master_keep_p master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMp_master_keep_clock master clock_b master_keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMn_master_keep_clock master clock master_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMn_master_keep_data master_keep_n master_b master_keep_clear vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMn_master_keep_clear master_keep_clear clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; opens the keeper while clear pulls up
XMp_master_clear master clear_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; sets the master to a low d while the clock is high
XMn_delay delay master_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; race delay, minimum size
XMp_delay delay master_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; race delay, minimum size
XMn_master_late master_late delay vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; race delay, minimum size
XMp_master_late master_late delay vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; race delay, minimum size

XMp_slave_data slave_p master_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sets clock to q
XMp_slave_clock slave clock_b slave_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; sets clock to q
XMn_slave_clock slave clock slave_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sets clock to q
XMn_slave_data slave_n master_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sets clock to q
XMp_slave_keep_data slave_keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMp_slave_keep_clock slave clock slave_keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMn_slave_keep_clock slave clock_b slave_keep_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMn_slave_keep_data slave_keep_n q slave_keep_clear vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper only
XMn_slave_keep_clear slave_keep_clear clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; opens the keeper while clear pulls up
XMp_slave_clear slave clear_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; clear, with the keeper opened
XMn_q q slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the next register
XMp_q q slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the next register
.ends sample_clock_register
