.subckt lo_last a y vdd vss
XMn1 stage1 a vss vss sg13_lv_nmos w=6.35u l=0.13u ng=2 ad=1.2065p as=2.159p pd=7.11u ps=14.06u ; fan-out 3, keeps 250 ps pulses at ss_cold
XMp1 stage1 a vdd vdd sg13_lv_pmos w=12.55u l=0.13u ng=2 ad=2.3845p as=4.267p pd=13.31u ps=26.46u ; 2:1 for equal edges
XMn2 stage2 stage1 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=4 ad=1.596p as=2.226p pd=9.92u ps=14.72u ; fan-out 4
XMp2 stage2 stage1 vdd vdd sg13_lv_pmos w=18.9u l=0.13u ng=6 ad=3.591p as=4.536p pd=21.18u ps=28.08u ; fan-out 4
XMn3 y stage2 vss vss sg13_lv_nmos w=21u l=0.13u ng=8 ad=3.99p as=4.7775p pd=24.04u ps=29.89u ; line of 220 to 260 fF, sized down for power
XMp3 y stage2 vdd vdd sg13_lv_pmos w=47.6u l=0.13u ng=10 ad=9.044p as=10.472p pd=51.4u ps=61.52u ; line of 220 to 260 fF, sized down for power
.ends

.subckt lo_load_reg clock d reset_n q slave vdd vss
* The clock pin drives the clocked inverters directly to keep clock to q short. reset_n sets
* both latches to a low d, so the operating point has one solution whatever the clock level.
* The LO phases keep running in reset, so d must be low then, or the latches are written back on each
* clock pulse.
XMnclock clock_b clock vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; same gate load as the strobe gates
XMpclock clock_b clock vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same gate load as the strobe gates
XMpmaster_data master_p d vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; setup from the slow 1 kohm input
XMpmaster_clock master clock master_p vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; setup from the slow 1 kohm input
XMnmaster_clock master clock_b master_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; setup from the slow 1 kohm input
XMnmaster_data master_n d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; setup from the slow 1 kohm input
XMnmaster master_b master vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the slave stage
XMpmaster master_b master vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u ; drives the slave stage
XMpmaster_keep_data master_keep_p master_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMpmaster_keep_clock master clock_b master_keep_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnmaster_keep_clock master clock master_keep_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnmaster_keep_data master_keep_n master_b master_keep_reset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnmaster_keep_reset master_keep_reset reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; opens the keeper while reset pulls up
XMpmaster_reset master reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sets the master to a low d while the clock is high
XMpslave_data slave_p master_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; short clock to q
XMpslave_clock slave clock_b slave_p vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; short clock to q
XMnslave_clock slave clock slave_n vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; short clock to q
XMnslave_data slave_n master_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; short clock to q
XMnq q slave vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the next register and both strobe gates
XMpq q slave vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u ; drives the next register and both strobe gates
XMpslave_keep_data slave_keep_p q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMpslave_keep_clock slave clock slave_keep_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnslave_keep_clock slave clock_b slave_keep_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnslave_keep_data slave_keep_n q slave_keep_reset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnslave_keep_reset slave_keep_reset reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; opens the keeper while reset pulls up
XMpslave_reset slave reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clear, with the keeper opened
.ends

.subckt lo_load_latch clock d reset_n q q_b vdd vss
* Transparent while clock is high. reset_n sets it to a low d, as in lo_load_reg, and d must be
* low in reset for the same reason. q_b is the storage node itself, one stage after the clock.
XMnclock clock_b clock vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; as the register's clock inverter
XMpclock clock_b clock vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; as the register's clock inverter
XMpdata open_p d vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; setup from the slow 1 kohm input, as the register
XMpopen q_b clock_b open_p vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; setup from the slow 1 kohm input, as the register
XMnopen q_b clock open_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; setup from the slow 1 kohm input, as the register
XMndata open_n d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; setup from the slow 1 kohm input, as the register
XMpkeep_data keep_p q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMpkeep_clock q_b clock keep_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnkeep_clock q_b clock_b keep_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnkeep_data keep_n q keep_reset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; keeper only
XMnkeep_reset keep_reset reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; opens the keeper while reset pulls up
XMpreset q_b reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clear
XMnq q q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the arming gate and the delay to the register
XMpq q q_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; the arming gate and the delay to the register
.ends

.subckt lo_driver lo0 lo90 lo180 lo270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib lo_qb strobe_i strobe_q vdd vss

* PHASE INVERTERS
XMnlo0 lo0_b lo0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; drives two TGs, a MID gate and a last stage at ss_cold
XMplo0 lo0_b lo0 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u ; equal edges
XMnlo90 lo90_b lo90 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; drives two TGs, a MID gate and a last stage at ss_cold
XMplo90 lo90_b lo90 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u ; equal edges
XMnlo180 lo180_b lo180 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; drives two TGs, a MID gate and a last stage at ss_cold
XMplo180 lo180_b lo180 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u ; equal edges
XMnlo270 lo270_b lo270 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u ; drives two TGs, a MID gate and a last stage at ss_cold
XMplo270 lo270_b lo270 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u ; equal edges
Cwire_lo0_b lo0_b vss 4f ; 20 um to the muxes and MID gate
Cwire_lo90_b lo90_b vss 4f ; 20 um to the muxes and MID gate
Cwire_lo180_b lo180_b vss 4f ; 20 um to the muxes and MID gate
Cwire_lo270_b lo270_b vss 4f ; 20 um to the muxes and MID gate

* LOAD BALANCE
* lo0 and lo90 drive the strobe gates and lo180 the clocks of the load latch and register, so
* the other phases carry dummy gates, sized in the lo_path testbench at tt, ss_cold and ff_hot.
XMndummy_lo270_a dummy_b lo270 dummy_stack vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; copy of a strobe gate input
XMndummy_lo270_b dummy_stack vss vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; copy of a strobe gate input
XMpdummy_lo270_a dummy_b lo270 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; copy of a strobe gate input
XMpdummy_lo270_b dummy_b vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; copy of a strobe gate input
XMnbalance_lo0 vss lo0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; with the strobe gate, as the latch and register clocks on lo180
XMpbalance_lo0 vdd lo0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; with the strobe gate, as the latch and register clocks on lo180
XMnbalance_lo90 vss lo90 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; with the strobe gate, as the latch and register clocks on lo180
XMpbalance_lo90 vdd lo90 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; with the strobe gate, as the latch and register clocks on lo180
XMnbalance_lo270 vss lo270 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; with the strobe gate, as the latch and register clocks on lo180
XMpbalance_lo270 vdd lo270 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; with the strobe gate, as the latch and register clocks on lo180
XMnbalance2_lo0 vss lo0 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; with the strobe gate, as the latch and register clocks on lo180
XMpbalance2_lo0 vdd lo0 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u ; with the strobe gate, as the latch and register clocks on lo180
XMnbalance2_lo90 vss lo90 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; with the strobe gate, as the latch and register clocks on lo180
XMpbalance2_lo90 vdd lo90 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u ; with the strobe gate, as the latch and register clocks on lo180
XMnbalance2_lo270 vss lo270 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; smaller, lo_qn's width at ss_cold
XMpbalance2_lo270 vdd lo270 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; smaller, lo_qn's width at ss_cold
XMnbalance_latch vss lo180 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; makes the latch's clock input up to a register's
XMpbalance_latch vdd lo180 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; makes the latch's clock input up to a register's

* SIGN MUXES
XMnip0_pass ip_b sel_i_b lo0_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpip0_pass ip_b sel_i lo0_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnip1_pass ip_b sel_i lo180_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpip1_pass ip_b sel_i_b lo180_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnin0_pass in_b sel_i_b lo180_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpin0_pass in_b sel_i lo180_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnin1_pass in_b sel_i lo0_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpin1_pass in_b sel_i_b lo0_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnqp0_pass qp_b sel_q_b lo90_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpqp0_pass qp_b sel_q lo90_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnqp1_pass qp_b sel_q lo270_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpqp1_pass qp_b sel_q_b lo270_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnqn0_pass qn_b sel_q_b lo270_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpqn0_pass qn_b sel_q lo270_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge
XMnqn1_pass qn_b sel_q lo90_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; passes the falling edge
XMpqn1_pass qn_b sel_q_b lo90_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; passes the rising edge

* MID GATES
* NAND of the inverted phases, sized so each MID edge lines up with the mux output
* edge that causes it. Two mirrored stacks give both inputs the same delay.
XMpmid_i_0 ib_b lo0_b vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 ad=3.23p as=3.23p pd=19.68u ps=19.68u ; lo_ib falls within 9 ps of the lo_ip rise, not 14 to 19 ps after it
XMpmid_i_180 ib_b lo180_b vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 ad=3.23p as=3.23p pd=19.68u ps=19.68u ; lo_ib falls within 9 ps of the lo_ip rise, not 14 to 19 ps after it
XMnmid_i_0_top ib_b lo0_b ib_stack_0 vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMnmid_i_180_bottom ib_stack_0 lo180_b vss vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMnmid_i_180_top ib_b lo180_b ib_stack_180 vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMnmid_i_0_bottom ib_stack_180 lo0_b vss vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMpmid_q_90 qb_b lo90_b vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 ad=3.23p as=3.23p pd=19.68u ps=19.68u ; as the I pair
XMpmid_q_270 qb_b lo270_b vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=1 ad=3.23p as=3.23p pd=19.68u ps=19.68u ; as the I pair
XMnmid_q_90_top qb_b lo90_b qb_stack_90 vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMnmid_q_270_bottom qb_stack_90 lo270_b vss vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMnmid_q_270_top qb_b lo270_b qb_stack_270 vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge
XMnmid_q_90_bottom qb_stack_270 lo90_b vss vss sg13_lv_nmos w=2.85u l=0.13u ng=1 ad=0.969p as=0.969p pd=6.38u ps=6.38u ; matches the mux rising edge

* LAST STAGES
Xlast_ip ip_b lo_ip vdd vss lo_last
Xlast_in in_b lo_in vdd vss lo_last
Xlast_qp qp_b lo_qp vdd vss lo_last
Xlast_qn qn_b lo_qn vdd vss lo_last
Xlast_ib ib_b lo_ib vdd vss lo_last
Xlast_qb qb_b lo_qb vdd vss lo_last

* LOAD TOGGLE
* load is a level that changes once a sample, between a lo270 rising edge and early ph180. The
* latch passes it only while lo180 is high and holds it from the falling edge, which comes with the
* lo270 rising edge, so a change reaches the strobe gates inside ph180 or ph270 and never while lo0
* or lo90 is high. The register takes the latch's value on the next lo180 rising edge, one cycle
* later, so the two differ from the change until just after strobe_i closes, and that opens
* strobe_q and then strobe_i once. Both are cleared in reset.
Xload_reg lo180 load reset_n load_reg load_reg_b vdd vss lo_load_latch
XMnload_late_b load_late_b load_reg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two stages of hold margin, since the latch opens as the register samples
XMpload_late_b load_late_b load_reg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two stages of hold margin, since the latch opens as the register samples
XMnload_late load_late load_late_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two stages of hold margin, since the latch opens as the register samples
XMpload_late load_late load_late_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two stages of hold margin, since the latch opens as the register samples
Xload_prev lo180 load_late reset_n load_prev load_prev_slave vdd vss lo_load_reg
XMnload_prev_b load_prev_b load_prev vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; static, where the register's slave node would be held by its keeper alone through ph0 and ph90
XMpload_prev_b load_prev_b load_prev vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u ; static, where the register's slave node would be held by its keeper alone through ph0 and ph90
Cwire_load_reg load_reg vss 4f ; 20 um to the arming gate
Cwire_load_reg_b load_reg_b vss 4f ; 20 um to the arming gate

* ARMING
* armed is the XOR of the latch and the register. It changes only in ph180 and ph270, so each
* strobe gate is a NAND of its phase and armed, with the phase next to the output.
XMnarm_rise arm_b load_reg arm_rise vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; timing is relaxed, armed settles in ph180 or ph270
XMnarm_rise_prev arm_rise load_prev_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; timing is relaxed, armed settles in ph180 or ph270
XMnarm_fall arm_b load_reg_b arm_fall vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; timing is relaxed, armed settles in ph180 or ph270
XMnarm_fall_prev arm_fall load_prev vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; timing is relaxed, armed settles in ph180 or ph270
XMparm_reg arm_top load_reg vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; timing is relaxed, armed settles in ph180 or ph270
XMparm_prev_b arm_top load_prev_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; timing is relaxed, armed settles in ph180 or ph270
XMparm_reg_b arm_b load_reg_b arm_top vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; timing is relaxed, armed settles in ph180 or ph270
XMparm_prev arm_b load_prev arm_top vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; timing is relaxed, armed settles in ph180 or ph270
XMnarmed armed arm_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives both strobe gates
XMparmed armed arm_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; drives both strobe gates

* STROBES
XMnstrobe_q_phase strobe_q_b lo0 strobe_q_stack vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; a falling edge as fast as the rising one, so the strobe keeps the phase width
XMnstrobe_q_armed strobe_q_stack armed vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; a falling edge as fast as the rising one, so the strobe keeps the phase width
XMpstrobe_q_phase strobe_q_b lo0 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; a rising edge as fast as the falling one, so the strobe keeps the phase width
XMpstrobe_q_armed strobe_q_b armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_q_b high while lo0 is high without a change
XMnstrobe_q_early strobe_q_early strobe_q_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fan-out 3
XMpstrobe_q_early strobe_q_early strobe_q_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; fan-out 3
XMnstrobe_q_drive strobe_q_drive strobe_q_early vss vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; fan-out 3
XMpstrobe_q_drive strobe_q_drive strobe_q_early vdd vdd sg13_lv_pmos w=17u l=0.13u ng=1 ad=5.78p as=5.78p pd=34.68u ps=34.68u ; fan-out 3
XMnstrobe_q strobe_q strobe_q_drive vss vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=30.13u ps=44.97u ; 36 latch clocks and the wire, about 400 fF, to full swing at slow transistors, 1.08 V and 125 C
XMpstrobe_q strobe_q strobe_q_drive vdd vdd sg13_lv_pmos w=60u l=0.13u ng=8 ad=11.4p as=13.2p pd=63.04u ps=76.4u ; 36 latch clocks and the wire, about 400 fF, to full swing at slow transistors, 1.08 V and 125 C
XMnstrobe_q_clock strobe_q_clock strobe_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the sign latch only
XMpstrobe_q_clock strobe_q_clock strobe_q_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; drives the sign latch only
XMnstrobe_i_phase strobe_i_b lo90 strobe_i_stack vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; as strobe_q
XMnstrobe_i_armed strobe_i_stack armed vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; as strobe_q
XMpstrobe_i_phase strobe_i_b lo90 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; as strobe_q
XMpstrobe_i_armed strobe_i_b armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as strobe_q
XMnstrobe_i_early strobe_i_early strobe_i_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fan-out 3
XMpstrobe_i_early strobe_i_early strobe_i_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; fan-out 3
XMnstrobe_i_drive strobe_i_drive strobe_i_early vss vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; fan-out 3
XMpstrobe_i_drive strobe_i_drive strobe_i_early vdd vdd sg13_lv_pmos w=17u l=0.13u ng=1 ad=5.78p as=5.78p pd=34.68u ps=34.68u ; fan-out 3
XMnstrobe_i strobe_i strobe_i_drive vss vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=30.13u ps=44.97u ; 36 latch clocks and the wire, about 400 fF, to full swing at slow transistors, 1.08 V and 125 C
XMpstrobe_i strobe_i strobe_i_drive vdd vdd sg13_lv_pmos w=60u l=0.13u ng=8 ad=11.4p as=13.2p pd=63.04u ps=76.4u ; 36 latch clocks and the wire, about 400 fF, to full swing at slow transistors, 1.08 V and 125 C
XMnstrobe_i_clock strobe_i_clock strobe_i_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the sign latch only
XMpstrobe_i_clock strobe_i_clock strobe_i_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; drives the sign latch only

* SIGN LATCHES
* Both rails are written at once. The rising rail is written through the wide pmos, so the sel
* that falls leads the one that rises, and both pmos of each mux stay on through the swap while
* the lines of the pair are low. Both must settle before the next phase edge reaches the mux.
* reset_n clears both signs, as select's reset word does. A latch left balanced holds both lines
* of its pair low, and a cell whose bit is set then has no switch on and no MID.
XMnreset_b reset_b reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; two gates, not timed
XMpreset_b reset_b reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two gates, not timed
XMnsign_i_reset latch_i_b reset_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; three times the hold pass that fights it
XMnsign_q_reset latch_q_b reset_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; three times the hold pass that fights it
XMnsign_i_b sign_i_b sign_i vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; supplies the write current
XMpsign_i_b sign_i_b sign_i vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; supplies the write current
XMnsign_i_buf sign_i_buf sign_i_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; supplies the write current
XMpsign_i_buf sign_i_buf sign_i_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; supplies the write current
XMnwrite_i_pass latch_i strobe_i_clock sign_i_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; narrow, the falling rail follows
XMpwrite_i_pass latch_i strobe_i_b sign_i_b vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; wide, the rising rail leads
XMnwrite_i_b_pass latch_i_b strobe_i_clock sign_i_buf vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; narrow, the falling rail follows
XMpwrite_i_b_pass latch_i_b strobe_i_b sign_i_buf vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; wide, the rising rail leads
XMnsel_i sel_i latch_i vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; drives four TG gates
XMpsel_i sel_i latch_i vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; drives four TG gates
XMnsel_i_b sel_i_b latch_i_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; drives four TG gates
XMpsel_i_b sel_i_b latch_i_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; drives four TG gates
XMnhold_i_pass latch_i strobe_i_b sel_i_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_i_pass latch_i strobe_i_clock sel_i_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMnhold_i_b_pass latch_i_b strobe_i_b sel_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_i_b_pass latch_i_b strobe_i_clock sel_i vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
Cwire_sel_i sel_i vss 4f ; 20 um to both muxes
Cwire_sel_i_b sel_i_b vss 4f ; 20 um to both muxes

XMnsign_q_b sign_q_b sign_q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; supplies the write current
XMpsign_q_b sign_q_b sign_q vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; supplies the write current
XMnsign_q_buf sign_q_buf sign_q_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; supplies the write current
XMpsign_q_buf sign_q_buf sign_q_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; supplies the write current
XMnwrite_q_pass latch_q strobe_q_clock sign_q_b vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; narrow, the falling rail follows
XMpwrite_q_pass latch_q strobe_q_b sign_q_b vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; wide, the rising rail leads
XMnwrite_q_b_pass latch_q_b strobe_q_clock sign_q_buf vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; narrow, the falling rail follows
XMpwrite_q_b_pass latch_q_b strobe_q_b sign_q_buf vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; wide, the rising rail leads
XMnsel_q sel_q latch_q vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; drives four TG gates
XMpsel_q sel_q latch_q vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; drives four TG gates
XMnsel_q_b sel_q_b latch_q_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; drives four TG gates
XMpsel_q_b sel_q_b latch_q_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; drives four TG gates
XMnhold_q_pass latch_q strobe_q_b sel_q_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_q_pass latch_q strobe_q_clock sel_q_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMnhold_q_b_pass latch_q_b strobe_q_b sel_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_q_b_pass latch_q_b strobe_q_clock sel_q vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
Cwire_sel_q sel_q vss 4f ; 20 um to both muxes
Cwire_sel_q_b sel_q_b vss 4f ; 20 um to both muxes

.ends
