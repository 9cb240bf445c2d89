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
* lo_tx270 keeps running in reset, so d must be low then, or the latches are written back on each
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
XMpmaster_reset master reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sets the master to a low d while lo270 is high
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
* Every phase sees one gate of the strobe gate size, and lo270 also drives the
* clocks of the two load registers, so the other phases carry matching dummy gates.
XMndummy_lo180_a dummy_b lo180 dummy_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; copy of a strobe gate input
XMndummy_lo180_b dummy_stack vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; copy of a strobe gate input
XMpdummy_lo180_a dummy_b lo180 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; copy of a strobe gate input
XMpdummy_lo180_b dummy_b vss vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; copy of a strobe gate input
XMnbalance_lo0 vss lo0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; register clock gates on lo270
XMpbalance_lo0 vdd lo0 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; register clock gates on lo270
XMnbalance_lo90 vss lo90 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; register clock gates on lo270
XMpbalance_lo90 vdd lo90 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; register clock gates on lo270
XMnbalance_lo180 vss lo180 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; register clock gates on lo270
XMpbalance_lo180 vdd lo180 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; register clock gates on lo270
XMnbalance2_lo0 vss lo0 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; second register clock on lo270
XMpbalance2_lo0 vdd lo0 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u ; second register clock on lo270
XMnbalance2_lo90 vss lo90 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; second register clock on lo270
XMpbalance2_lo90 vdd lo90 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u ; second register clock on lo270
XMnbalance2_lo180 vss lo180 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 ad=1.87p as=1.87p pd=11.68u ps=11.68u ; second register clock on lo270
XMpbalance2_lo180 vdd lo180 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u ; second register clock on lo270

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
* load is a level that changes once a sample. The second register holds the value of the cycle
* before, so the two differ for exactly one LO cycle after each change, from lo270 to lo270, and
* that opens strobe_q and then strobe_i once. Both registers are cleared in reset.
Xload_reg lo270 load reset_n load_reg load_reg_b vdd vss lo_load_reg
Xload_prev lo270 load_reg reset_n load_prev load_prev_b vdd vss lo_load_reg
Cwire_load_reg load_reg vss 4f ; 20 um to the second register and the strobe gates

* STROBES
* Each strobe gate is the phase AND the XOR of the two registers in one stage, so the new
* register value only has to reach the lower transistors inside the lo270 pulse.
XMnstrobe_qa strobe_q_b lo0 strobe_q_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; also opens the sign latch
XMnstrobe_q_rise strobe_q_stack load_reg strobe_q_rise vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMnstrobe_q_rise_prev strobe_q_rise load_prev_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMnstrobe_q_fall strobe_q_stack load_reg_b strobe_q_fall vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMnstrobe_q_fall_prev strobe_q_fall load_prev vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMpstrobe_qa strobe_q_b lo0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; also opens the sign latch
XMpstrobe_q_reg strobe_q_top load_reg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_q_b high while lo0 is high without a change
XMpstrobe_q_prev_b strobe_q_top load_prev_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_q_b high while lo0 is high without a change
XMpstrobe_q_reg_b strobe_q_b load_reg_b strobe_q_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_q_b high while lo0 is high without a change
XMpstrobe_q_prev strobe_q_b load_prev strobe_q_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_q_b high while lo0 is high without a change
XMnstrobe_q_early strobe_q_early strobe_q_b vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; fan-out 3
XMpstrobe_q_early strobe_q_early strobe_q_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; fan-out 3
XMnstrobe_q_drive strobe_q_drive strobe_q_early vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; fan-out 3
XMpstrobe_q_drive strobe_q_drive strobe_q_early vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; sized for a 250 ps strobe
XMnstrobe_q strobe_q strobe_q_drive vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; drives 36 latch clocks, about 300 fF, to full swing inside its window at ss_cold
XMpstrobe_q strobe_q strobe_q_drive vdd vdd sg13_lv_pmos w=42u l=0.13u ng=6 ad=7.98p as=10.08p pd=44.28u ps=58.88u ; drives 36 latch clocks, about 300 fF, to full swing inside its window at ss_cold
XMnstrobe_q_clock strobe_q_clock strobe_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the sign latch only
XMpstrobe_q_clock strobe_q_clock strobe_q_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; drives the sign latch only
XMnstrobe_ia strobe_i_b lo90 strobe_i_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; also opens the sign latch
XMnstrobe_i_rise strobe_i_stack load_reg strobe_i_rise vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMnstrobe_i_rise_prev strobe_i_rise load_prev_b vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMnstrobe_i_fall strobe_i_stack load_reg_b strobe_i_fall vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMnstrobe_i_fall_prev strobe_i_fall load_prev vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; three in series, as fast as the old pair
XMpstrobe_ia strobe_i_b lo90 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; also opens the sign latch
XMpstrobe_i_reg strobe_i_top load_reg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_i_b high while lo90 is high without a change
XMpstrobe_i_prev_b strobe_i_top load_prev_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_i_b high while lo90 is high without a change
XMpstrobe_i_reg_b strobe_i_b load_reg_b strobe_i_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_i_b high while lo90 is high without a change
XMpstrobe_i_prev strobe_i_b load_prev strobe_i_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds strobe_i_b high while lo90 is high without a change
XMnstrobe_i_early strobe_i_early strobe_i_b vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; fan-out 3
XMpstrobe_i_early strobe_i_early strobe_i_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; fan-out 3
XMnstrobe_i_drive strobe_i_drive strobe_i_early vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; fan-out 3
XMpstrobe_i_drive strobe_i_drive strobe_i_early vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; sized for a 250 ps strobe
XMnstrobe_i strobe_i strobe_i_drive vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; drives 36 latch clocks, about 300 fF, to full swing inside its window at ss_cold
XMpstrobe_i strobe_i strobe_i_drive vdd vdd sg13_lv_pmos w=42u l=0.13u ng=6 ad=7.98p as=10.08p pd=44.28u ps=58.88u ; drives 36 latch clocks, about 300 fF, to full swing inside its window at ss_cold
XMnstrobe_i_clock strobe_i_clock strobe_i_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives the sign latch only
XMpstrobe_i_clock strobe_i_clock strobe_i_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; drives the sign latch only

* SIGN LATCHES
* Both rails are written at once so sel and sel_b switch together. They must settle
* while both lines of the pair are low, within about 250 ps of the strobe phase edge.
XMnsign_i_b sign_i_b sign_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; supplies the write current
XMpsign_i_b sign_i_b sign_i vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; supplies the write current
XMnsign_i_buf sign_i_buf sign_i_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; supplies the write current
XMpsign_i_buf sign_i_buf sign_i_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; supplies the write current
XMnwrite_i_pass latch_i strobe_i_clock sign_i_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMpwrite_i_pass latch_i strobe_i_b sign_i_b vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMnwrite_i_b_pass latch_i_b strobe_i_clock sign_i_buf vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMpwrite_i_b_pass latch_i_b strobe_i_b sign_i_buf vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMnsel_i sel_i latch_i vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives four TG gates
XMpsel_i sel_i latch_i vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives four TG gates
XMnsel_i_b sel_i_b latch_i_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives four TG gates
XMpsel_i_b sel_i_b latch_i_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives four TG gates
XMnhold_i_pass latch_i strobe_i_b sel_i_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_i_pass latch_i strobe_i_clock sel_i_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMnhold_i_b_pass latch_i_b strobe_i_b sel_i vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_i_b_pass latch_i_b strobe_i_clock sel_i vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
Cwire_sel_i sel_i vss 4f ; 20 um to both muxes
Cwire_sel_i_b sel_i_b vss 4f ; 20 um to both muxes

XMnsign_q_b sign_q_b sign_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; supplies the write current
XMpsign_q_b sign_q_b sign_q vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; supplies the write current
XMnsign_q_buf sign_q_buf sign_q_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; supplies the write current
XMpsign_q_buf sign_q_buf sign_q_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u ; supplies the write current
XMnwrite_q_pass latch_q strobe_q_clock sign_q_b vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMpwrite_q_pass latch_q strobe_q_b sign_q_b vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMnwrite_q_b_pass latch_q_b strobe_q_clock sign_q_buf vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMpwrite_q_b_pass latch_q_b strobe_q_b sign_q_buf vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; fast write
XMnsel_q sel_q latch_q vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives four TG gates
XMpsel_q sel_q latch_q vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives four TG gates
XMnsel_q_b sel_q_b latch_q_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives four TG gates
XMpsel_q_b sel_q_b latch_q_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; drives four TG gates
XMnhold_q_pass latch_q strobe_q_b sel_q_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_q_pass latch_q strobe_q_clock sel_q_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMnhold_q_b_pass latch_q_b strobe_q_b sel_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
XMphold_q_b_pass latch_q_b strobe_q_clock sel_q vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold path only
Cwire_sel_q sel_q vss 4f ; 20 um to both muxes
Cwire_sel_q_b sel_q_b vss 4f ; 20 um to both muxes

.ends
