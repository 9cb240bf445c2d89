.subckt lo_divider ck_p ck_n reset_n ph0 ph90 ph180 ph270 vdd vss

* INPUT BUFFER
* Both chains are cross-coupled at each stage so that ck and ck_bar switch together at the
* ck_p/ck_n crossing rather than at each input threshold.
XMn_in_p ck_p_inv ck_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ first stage, light input load
XMp_in_p ck_p_inv ck_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 2:1 for equal edges
XMn_in_n ck_n_inv ck_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ mirror of ck_p side
XMp_in_n ck_n_inv ck_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ mirror of ck_p side
XMn_cross1_pn ck_n_inv ck_p_inv vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ half strength, holds pair in antiphase
XMp_cross1_pn ck_n_inv ck_p_inv vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ half strength, holds pair in antiphase
XMn_cross1_np ck_p_inv ck_n_inv vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ half strength, holds pair in antiphase
XMp_cross1_np ck_p_inv ck_n_inv vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ half strength, holds pair in antiphase

XMn_drive_ck ck ck_p_inv vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ drives 2 phase gates and 4 TGs
XMp_drive_ck ck ck_p_inv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ drives 2 phase gates and 4 TGs
XMn_drive_ck_bar ck_bar ck_n_inv vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ mirror of ck driver
XMp_drive_ck_bar ck_bar ck_n_inv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u $ mirror of ck driver
XMn_cross2_pn ck_bar ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of driver, aligns edges
XMp_cross2_pn ck_bar ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ half of driver, aligns edges
XMn_cross2_np ck ck_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ half of driver, aligns edges
XMp_cross2_np ck ck_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ half of driver, aligns edges
Cwire_ck ck vss 5f $ wire to phase gates and latches, about 25 um
Cwire_ck_bar ck_bar vss 5f $ wire to phase gates and latches, about 25 um

* MASTER LATCH
* Transparent while ck is low. While reset_n is low, master is held high and slave_in is
* pulled high, which is a state that both latches keep through either clock half. Releasing
* reset_n anywhere in a ck low half therefore changes no node, and the next ck high gives ph0.
XMn_master_pass master_in ck_bar slave_bar vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ data TG, sets setup time
XMp_master_pass master_in ck slave_bar vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ data TG, sets setup time
XMn_master_inv master_bar master_in vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ drives three gates, low threshold
XMp_master_inv master_bar master_in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ drives three gates, low threshold
XMn_master_hold master_hold master_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper only, light
XMp_master_hold master_hold master_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ keeper only, light
XMn_master_keep master_in ck master_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, min size
XMp_master_keep master_in ck_bar master_hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, min size
XMn_master_data master master_bar master_stack vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ series pair drives slave TG
XMn_master_reset master_stack reset_n vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ series pair drives slave TG
XMp_master_data master master_bar vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ drives slave TG and wire
XMp_master_reset master reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static during operation
Cwire_master master vss 2f $ wire to slave, about 10 um
Cwire_reset_n reset_n vss 3f $ wire to both latches, about 15 um

* SLAVE LATCH
XMn_slave_pass slave_in ck master vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ data TG, sets setup time
XMp_slave_pass slave_in ck_bar master vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ data TG, sets setup time
XMp_slave_reset slave_in reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ beats keeper at power-up
XMn_slave_inv slave_bar slave_in vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u $ drives master TG and two inverters
XMp_slave_inv slave_bar slave_in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ drives master TG and two inverters
XMn_slave_hold slave_hold slave_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper only, light
XMp_slave_hold slave_hold slave_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ keeper only, light
XMn_slave_keep slave_in ck_bar slave_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, min size
XMp_slave_keep slave_in ck slave_hold vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper, min size
Cwire_slave_bar slave_bar vss 2f $ wire to master, about 10 um

* PHASE GATES
* The clock sits on the stack transistor next to the output, so both edges of each pulse
* come from the clock. Each enable changes only while its own clock is low. The enables are
* buffered, and none is taken from a node that a pass gate opens onto at the same clock
* edge, because the charge sharing would skew that phase by several ps.
XMn_ph0_enable ph0_enable master_in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same drive on all four enables
XMp_ph0_enable ph0_enable master_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same drive on all four enables
XMn_ph0_clock ph0_nand ck ph0_stack vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMn_ph0_gate ph0_stack ph0_enable vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMp_ph0_clock ph0_nand ck vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u $ rise matches stack fall
XMp_ph0_gate ph0_nand ph0_enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ only holds, never switches the output
XMn_ph0_out ph0 ph0_nand vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u $ 20 fF load, edges under 35 ps
XMp_ph0_out ph0 ph0_nand vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ 20 fF load, edges under 35 ps

XMn_ph90_enable ph90_enable slave_in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same drive on all four enables
XMp_ph90_enable ph90_enable slave_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same drive on all four enables
XMn_ph90_clock ph90_nand ck_bar ph90_stack vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMn_ph90_gate ph90_stack ph90_enable vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMp_ph90_clock ph90_nand ck_bar vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u $ rise matches stack fall
XMp_ph90_gate ph90_nand ph90_enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ only holds, never switches the output
XMn_ph90_out ph90 ph90_nand vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u $ 20 fF load, edges under 35 ps
XMp_ph90_out ph90 ph90_nand vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ 20 fF load, edges under 35 ps

XMn_ph180_enable ph180_enable master_bar vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same drive on all four enables
XMp_ph180_enable ph180_enable master_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same drive on all four enables
XMn_ph180_clock ph180_nand ck ph180_stack vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMn_ph180_gate ph180_stack ph180_enable vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMp_ph180_clock ph180_nand ck vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u $ rise matches stack fall
XMp_ph180_gate ph180_nand ph180_enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ only holds, never switches the output
XMn_ph180_out ph180 ph180_nand vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u $ 20 fF load, edges under 35 ps
XMp_ph180_out ph180 ph180_nand vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ 20 fF load, edges under 35 ps

XMn_ph270_enable ph270_enable slave_bar vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same drive on all four enables
XMp_ph270_enable ph270_enable slave_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same drive on all four enables
XMn_ph270_clock ph270_nand ck_bar ph270_stack vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMn_ph270_gate ph270_stack ph270_enable vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ series pair, sized for fast fall
XMp_ph270_clock ph270_nand ck_bar vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u $ rise matches stack fall
XMp_ph270_gate ph270_nand ph270_enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ only holds, never switches the output
XMn_ph270_out ph270 ph270_nand vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u $ 20 fF load, edges under 35 ps
XMp_ph270_out ph270 ph270_nand vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ 20 fF load, edges under 35 ps

.ends lo_divider
