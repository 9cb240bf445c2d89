strobe_write: three load toggles through the LO path as the core wires it, each writing one cell
.include circuits/lo_divider.spice
.include circuits/lo_buffer.spice
.include circuits/lo_driver.spice
.include circuits/sample_clock.spice
.include circuits/cell_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* load changes at t_load, t_load + 3 ns and t_load + 6 ns, rising, falling and rising, and the
* cell bits and both signs are 1, 0 and 1 at those toggles. The cell latches start at 0 and reset
* clears the sign latches, so every strobe writes a change. A first short run finds d1, from the
* lo_tx270 rising edge to the clk_fs rising edge, and the lag of the pin behind its source, and
* moves t_load so that each toggle reaches the pin load_after_clk_fs after the point of the LO
* cycle where clk_fs rises, d1 + load_after_clk_fs after a lo_tx270 rising edge. The default is
* the latest arrival that select's SDC allows, 0.41 ns after clk_fs.
.param fc=1e9 duty=0.5 t_load=2.95n load_after_clk_fs=0.41n
.csparam t_load={t_load}
.csparam load_after_clk_fs={load_after_clk_fs}

* SUPPLIES
Vsupply supply 0 {vdd}
Vtransmit tx_supply 0 {vdd}

* CLOCK
* Antiphase 2 GHz sources with 30 ps edges, each buffered by a kit inverter. duty is the share of
* the period for which ck_p is high at the sources' half swing.
Vck_p ck_p_src 0 pulse({vdd} 0 0 30p 30p {duty/(2*fc) - 30p} {1/(2*fc)})
Vck_n ck_n_src 0 pulse(0 {vdd} 0 30p 30p {duty/(2*fc) - 30p} {1/(2*fc)})
Xck_p ck_p ck_p_src supply 0 sg13g2_inv_4
Xck_n ck_n ck_n_src supply 0 sg13g2_inv_4

* RESET, LOAD, SIGNS AND BITS
Vreset reset_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
Rreset reset_src reset_n 1k
Vload load_src 0 pwl(0 0 {t_load} 0 {t_load + 50p} {vdd} {t_load + 3n} {vdd} {t_load + 3.05n} 0
+ {t_load + 6n} 0 {t_load + 6.05n} {vdd})
Rload load_src load 1k
Vdata data_src 0 pwl(0 {vdd} {t_load + 3n} {vdd} {t_load + 3.05n} 0 {t_load + 6n} 0 {t_load + 6.05n} {vdd})
Rsign_i data_src sign_i 1k
Rsign_q data_src sign_q 1k
Rsel_i data_src sel_i 1k
Rsel_q data_src sel_q 1k

* LO PATH
Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 supply 0 lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 supply 0 lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib
+ lo_qb strobe_i strobe_q supply 0 lo_driver
Xsample_clock lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n clk_fs supply 0 sample_clock
Cclk_fs clk_fs 0 10f

* TRANSMIT BRANCH
Xtx0 lo_tx0 tx0 tx_supply 0 lo_last
Xtx90 lo_tx90 tx90 tx_supply 0 lo_last
Xtx180 lo_tx180 tx180 tx_supply 0 lo_last
Xtx270 lo_tx270 tx270 tx_supply 0 lo_last
Ctx0 tx0 0 300f
Ctx90 tx90 0 300f
Ctx180 tx180 0 300f
Ctx270 tx270 0 300f

* LINE WIRES
* As in the core.
Cwire_lo_ip lo_ip 0 105f
Cwire_lo_qp lo_qp 0 105f
Cwire_lo_in lo_in 0 105f
Cwire_lo_qn lo_qn 0 105f
Cwire_lo_ib lo_ib 0 105f
Cwire_lo_qb lo_qb 0 105f
Cwire_strobe_i strobe_i 0 105f
Cwire_strobe_q strobe_q 0 105f

* CELL DRIVERS
* Cell 0 drives 12 fF on each switch gate. The other 35 load the lines and strobes as in the core
* and take the same bits straight from the source, since 36 latch writes through one 1 kohm pin
* would pull it away from the level being written.
Xcd0 sel_i sel_q strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip0 g_qp0 g_in0 g_qn0 g_mid0 supply 0 cell_driver
Xcd1 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip1 g_qp1 g_in1 g_qn1 g_mid1 supply 0 cell_driver
Xcd2 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip2 g_qp2 g_in2 g_qn2 g_mid2 supply 0 cell_driver
Xcd3 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip3 g_qp3 g_in3 g_qn3 g_mid3 supply 0 cell_driver
Xcd4 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip4 g_qp4 g_in4 g_qn4 g_mid4 supply 0 cell_driver
Xcd5 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip5 g_qp5 g_in5 g_qn5 g_mid5 supply 0 cell_driver
Xcd6 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip6 g_qp6 g_in6 g_qn6 g_mid6 supply 0 cell_driver
Xcd7 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip7 g_qp7 g_in7 g_qn7 g_mid7 supply 0 cell_driver
Xcd8 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip8 g_qp8 g_in8 g_qn8 g_mid8 supply 0 cell_driver
Xcd9 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip9 g_qp9 g_in9 g_qn9 g_mid9 supply 0 cell_driver
Xcd10 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip10 g_qp10 g_in10 g_qn10 g_mid10 supply 0 cell_driver
Xcd11 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip11 g_qp11 g_in11 g_qn11 g_mid11 supply 0 cell_driver
Xcd12 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip12 g_qp12 g_in12 g_qn12 g_mid12 supply 0 cell_driver
Xcd13 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip13 g_qp13 g_in13 g_qn13 g_mid13 supply 0 cell_driver
Xcd14 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip14 g_qp14 g_in14 g_qn14 g_mid14 supply 0 cell_driver
Xcd15 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip15 g_qp15 g_in15 g_qn15 g_mid15 supply 0 cell_driver
Xcd16 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip16 g_qp16 g_in16 g_qn16 g_mid16 supply 0 cell_driver
Xcd17 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip17 g_qp17 g_in17 g_qn17 g_mid17 supply 0 cell_driver
Xcd18 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip18 g_qp18 g_in18 g_qn18 g_mid18 supply 0 cell_driver
Xcd19 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip19 g_qp19 g_in19 g_qn19 g_mid19 supply 0 cell_driver
Xcd20 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip20 g_qp20 g_in20 g_qn20 g_mid20 supply 0 cell_driver
Xcd21 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip21 g_qp21 g_in21 g_qn21 g_mid21 supply 0 cell_driver
Xcd22 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip22 g_qp22 g_in22 g_qn22 g_mid22 supply 0 cell_driver
Xcd23 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip23 g_qp23 g_in23 g_qn23 g_mid23 supply 0 cell_driver
Xcd24 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip24 g_qp24 g_in24 g_qn24 g_mid24 supply 0 cell_driver
Xcd25 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip25 g_qp25 g_in25 g_qn25 g_mid25 supply 0 cell_driver
Xcd26 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip26 g_qp26 g_in26 g_qn26 g_mid26 supply 0 cell_driver
Xcd27 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip27 g_qp27 g_in27 g_qn27 g_mid27 supply 0 cell_driver
Xcd28 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip28 g_qp28 g_in28 g_qn28 g_mid28 supply 0 cell_driver
Xcd29 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip29 g_qp29 g_in29 g_qn29 g_mid29 supply 0 cell_driver
Xcd30 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip30 g_qp30 g_in30 g_qn30 g_mid30 supply 0 cell_driver
Xcd31 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip31 g_qp31 g_in31 g_qn31 g_mid31 supply 0 cell_driver
Xcd32 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip32 g_qp32 g_in32 g_qn32 g_mid32 supply 0 cell_driver
Xcd33 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip33 g_qp33 g_in33 g_qn33 g_mid33 supply 0 cell_driver
Xcd34 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip34 g_qp34 g_in34 g_qn34 g_mid34 supply 0 cell_driver
Xcd35 data_src data_src strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip35 g_qp35 g_in35 g_qn35 g_mid35 supply 0 cell_driver
Cg_ip g_ip0 0 12f
Cg_qp g_qp0 0 12f
Cg_in g_in0 0 12f
Cg_qn g_qn0 0 12f
Cg_mid g_mid0 0 12f

* INITIAL STATE
.ic v(xcd0.data_i)=0 v(xcd0.data_ib)={vdd} v(xcd0.data_q)=0 v(xcd0.data_qb)={vdd}

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(supply) v(ck_p) v(clk_fs) v(lo_tx0) v(lo_tx90) v(lo_tx270) v(load) v(strobe_i) v(strobe_q)
+ v(xcd0.data_i) v(xcd0.data_q) v(xdriver.sel_i) v(xdriver.sel_q) v(xdriver.load_reg) v(xdriver.load_prev)
+ v(xdriver.armed)
+ v(g_ip0) v(g_qp0) v(g_in0) v(g_qn0) v(g_mid0)

* PLACEMENT
* The short run ends 0.15 ns after the first toggle. clk_fs first rises 1.6 to 2.1 ns into the
* run, d1 after a lo_tx270 rising edge, as every later rising edge does.
let t_probe = t_load + 0.15n
tran 2p $&t_probe 0 5p
meas tran vsup find v(supply) at=1n
let vh = 0.5 * vsup
let ps = 1e12
meas tran clk_fs_rise when v(clk_fs)=$&vh rise=1
let t_edge_from_clk = clk_fs_rise - 0.6n
meas tran clk_fs_edge when v(lo_tx270)=$&vh rise=1 td=$&t_edge_from_clk
let d1_ps = (clk_fs_rise - clk_fs_edge) * ps
set d1_ps = "$&d1_ps"
meas tran probe_pin when v(load)=$&vh cross=1 td=$&t_load
let t_probe_from = probe_pin - 1n
meas tran probe_edge when v(lo_tx270)=$&vh rise=1 td=$&t_probe_from
let t_load = t_load + (probe_edge + (clk_fs_rise - clk_fs_edge) + load_after_clk_fs - probe_pin)
set t_load_new = "$&t_load"
let t_stop = t_load + 8.8n
alterparam t_load = $t_load_new
reset

* RUN
tran 2p $&t_stop 0 5p
* Each run is a new plot, so the figures of the short run are carried in variables.
let t_load = $t_load_new
let d1_ps = $d1_ps
meas tran vsup find v(supply) at=1n
let vh = 0.5 * vsup
let ps = 1e12

* CLOCK DUTY AT THE PINS
meas tran ck_rise when v(ck_p)=$&vh rise=2
meas tran ck_fall when v(ck_p)=$&vh fall=1 td=$&ck_rise
meas tran ck_next when v(ck_p)=$&vh rise=1 td=$&ck_fall
let ck_duty = (ck_fall - ck_rise) / (ck_next - ck_rise)

* TOGGLES
* Each toggle is placed against the lo_tx270 rising edge before it (edge). It belongs to the LO
* cycle of the next one, edge + 1 ns, so strobe_q must open with the lo_tx0 rising edge after that
* (open_q) and strobe_i with the lo_tx90 edge 250 ps later. The strobes lag their phases by up to
* about 330 ps, so strobe_q's window runs from 100 ps before open_q to 950 ps after it, and
* strobe_i's 250 ps later; a strobe that rises more than 500 ps after its phase edge, or not at
* all, counts as zero width. A strobe that reaches half swing outside its window, between the
* toggle and 2.6 ns after it, is a stray, as is one that opens a whole LO cycle late. The latches
* are read at the end of that time, before the next toggle. armed must reach half swing before
* open_q; arm_lead is by how much.
let t_toggle_1 = t_load
meas tran pin_1 when v(load)=$&vh cross=1 td=$&t_toggle_1
let t_edge_from_1 = pin_1 - 1n
meas tran edge_1 when v(lo_tx270)=$&vh rise=1 td=$&t_edge_from_1
let t_close_1 = edge_1 + 1n - 50p
meas tran open_q_1 when v(lo_tx0)=$&vh rise=1 td=$&t_close_1
let arm_rise_1 = open_q_1 + 1n
meas tran arm_rise_1 when v(xdriver.armed)=$&vh rise=1 td=$&pin_1
let q_from_1 = open_q_1 - 100p
let q_late_1 = open_q_1 + 500p
let q_to_1 = open_q_1 + 950p
let i_from_1 = open_q_1 + 150p
let i_late_1 = open_q_1 + 750p
let i_to_1 = open_q_1 + 1.2n
let t_end_1 = pin_1 + 2.6n
meas tran sq_peak_1 max v(strobe_q) from=$&q_from_1 to=$&q_to_1
meas tran si_peak_1 max v(strobe_i) from=$&i_from_1 to=$&i_to_1
let sq_rise_1 = q_to_1
let sq_fall_1 = q_to_1
let si_rise_1 = i_to_1
let si_fall_1 = i_to_1
meas tran sq_rise_1 when v(strobe_q)=$&vh rise=1 td=$&q_from_1
meas tran sq_fall_1 when v(strobe_q)=$&vh fall=1 td=$&sq_rise_1
meas tran si_rise_1 when v(strobe_i)=$&vh rise=1 td=$&i_from_1
meas tran si_fall_1 when v(strobe_i)=$&vh fall=1 td=$&si_rise_1
meas tran sq_before_1 max v(strobe_q) from=$&pin_1 to=$&q_from_1
meas tran sq_after_1 max v(strobe_q) from=$&q_to_1 to=$&t_end_1
meas tran si_before_1 max v(strobe_i) from=$&pin_1 to=$&i_from_1
meas tran si_after_1 max v(strobe_i) from=$&i_to_1 to=$&t_end_1
meas tran data_i_1 find v(xcd0.data_i) at=$&t_end_1
meas tran data_q_1 find v(xcd0.data_q) at=$&t_end_1
meas tran sign_i_1 find v(xdriver.sel_i) at=$&t_end_1
meas tran sign_q_1 find v(xdriver.sel_q) at=$&t_end_1

let t_toggle_2 = t_load + 3n
meas tran pin_2 when v(load)=$&vh cross=1 td=$&t_toggle_2
let t_edge_from_2 = pin_2 - 1n
meas tran edge_2 when v(lo_tx270)=$&vh rise=1 td=$&t_edge_from_2
let t_close_2 = edge_2 + 1n - 50p
meas tran open_q_2 when v(lo_tx0)=$&vh rise=1 td=$&t_close_2
let arm_rise_2 = open_q_2 + 1n
meas tran arm_rise_2 when v(xdriver.armed)=$&vh rise=1 td=$&pin_2
let q_from_2 = open_q_2 - 100p
let q_late_2 = open_q_2 + 500p
let q_to_2 = open_q_2 + 950p
let i_from_2 = open_q_2 + 150p
let i_late_2 = open_q_2 + 750p
let i_to_2 = open_q_2 + 1.2n
let t_end_2 = pin_2 + 2.6n
meas tran sq_peak_2 max v(strobe_q) from=$&q_from_2 to=$&q_to_2
meas tran si_peak_2 max v(strobe_i) from=$&i_from_2 to=$&i_to_2
let sq_rise_2 = q_to_2
let sq_fall_2 = q_to_2
let si_rise_2 = i_to_2
let si_fall_2 = i_to_2
meas tran sq_rise_2 when v(strobe_q)=$&vh rise=1 td=$&q_from_2
meas tran sq_fall_2 when v(strobe_q)=$&vh fall=1 td=$&sq_rise_2
meas tran si_rise_2 when v(strobe_i)=$&vh rise=1 td=$&i_from_2
meas tran si_fall_2 when v(strobe_i)=$&vh fall=1 td=$&si_rise_2
meas tran sq_before_2 max v(strobe_q) from=$&pin_2 to=$&q_from_2
meas tran sq_after_2 max v(strobe_q) from=$&q_to_2 to=$&t_end_2
meas tran si_before_2 max v(strobe_i) from=$&pin_2 to=$&i_from_2
meas tran si_after_2 max v(strobe_i) from=$&i_to_2 to=$&t_end_2
meas tran data_i_2 find v(xcd0.data_i) at=$&t_end_2
meas tran data_q_2 find v(xcd0.data_q) at=$&t_end_2
meas tran sign_i_2 find v(xdriver.sel_i) at=$&t_end_2
meas tran sign_q_2 find v(xdriver.sel_q) at=$&t_end_2

let t_toggle_3 = t_load + 6n
meas tran pin_3 when v(load)=$&vh cross=1 td=$&t_toggle_3
let t_edge_from_3 = pin_3 - 1n
meas tran edge_3 when v(lo_tx270)=$&vh rise=1 td=$&t_edge_from_3
let t_close_3 = edge_3 + 1n - 50p
meas tran open_q_3 when v(lo_tx0)=$&vh rise=1 td=$&t_close_3
let arm_rise_3 = open_q_3 + 1n
meas tran arm_rise_3 when v(xdriver.armed)=$&vh rise=1 td=$&pin_3
let q_from_3 = open_q_3 - 100p
let q_late_3 = open_q_3 + 500p
let q_to_3 = open_q_3 + 950p
let i_from_3 = open_q_3 + 150p
let i_late_3 = open_q_3 + 750p
let i_to_3 = open_q_3 + 1.2n
let t_end_3 = pin_3 + 2.6n
meas tran sq_peak_3 max v(strobe_q) from=$&q_from_3 to=$&q_to_3
meas tran si_peak_3 max v(strobe_i) from=$&i_from_3 to=$&i_to_3
let sq_rise_3 = q_to_3
let sq_fall_3 = q_to_3
let si_rise_3 = i_to_3
let si_fall_3 = i_to_3
meas tran sq_rise_3 when v(strobe_q)=$&vh rise=1 td=$&q_from_3
meas tran sq_fall_3 when v(strobe_q)=$&vh fall=1 td=$&sq_rise_3
meas tran si_rise_3 when v(strobe_i)=$&vh rise=1 td=$&i_from_3
meas tran si_fall_3 when v(strobe_i)=$&vh fall=1 td=$&si_rise_3
meas tran sq_before_3 max v(strobe_q) from=$&pin_3 to=$&q_from_3
meas tran sq_after_3 max v(strobe_q) from=$&q_to_3 to=$&t_end_3
meas tran si_before_3 max v(strobe_i) from=$&pin_3 to=$&i_from_3
meas tran si_after_3 max v(strobe_i) from=$&i_to_3 to=$&t_end_3
meas tran data_i_3 find v(xcd0.data_i) at=$&t_end_3
meas tran data_q_3 find v(xcd0.data_q) at=$&t_end_3
meas tran sign_i_3 find v(xdriver.sel_i) at=$&t_end_3
meas tran sign_q_3 find v(xdriver.sel_q) at=$&t_end_3

* RESULTS
* Widths and peaks are the smallest of the three toggles, and the lead of armed the shortest.

let load_offset_1 = (pin_1 - edge_1) * ps
let sq_width_1 = (sq_rise_1 lt q_late_1) * max(sq_fall_1 - sq_rise_1, 0) * ps
let si_width_1 = (si_rise_1 lt i_late_1) * max(si_fall_1 - si_rise_1, 0) * ps
let arm_lead_1 = (open_q_1 - arm_rise_1) * ps
let strays_1 = (sq_before_1 gt vh) + (sq_after_1 gt vh) + (si_before_1 gt vh) + (si_after_1 gt vh)

let load_offset_2 = (pin_2 - edge_2) * ps
let sq_width_2 = (sq_rise_2 lt q_late_2) * max(sq_fall_2 - sq_rise_2, 0) * ps
let si_width_2 = (si_rise_2 lt i_late_2) * max(si_fall_2 - si_rise_2, 0) * ps
let arm_lead_2 = (open_q_2 - arm_rise_2) * ps
let strays_2 = (sq_before_2 gt vh) + (sq_after_2 gt vh) + (si_before_2 gt vh) + (si_after_2 gt vh)

let load_offset_3 = (pin_3 - edge_3) * ps
let sq_width_3 = (sq_rise_3 lt q_late_3) * max(sq_fall_3 - sq_rise_3, 0) * ps
let si_width_3 = (si_rise_3 lt i_late_3) * max(si_fall_3 - si_rise_3, 0) * ps
let arm_lead_3 = (open_q_3 - arm_rise_3) * ps
let strays_3 = (sq_before_3 gt vh) + (sq_after_3 gt vh) + (si_before_3 gt vh) + (si_after_3 gt vh)

let load_after_clk_fs_ps = load_offset_1 - d1_ps
let strobe_q_width_ps = min(min(sq_width_1, sq_width_2), sq_width_3)
let strobe_i_width_ps = min(min(si_width_1, si_width_2), si_width_3)
let strobe_q_peak = min(min(sq_peak_1, sq_peak_2), sq_peak_3) / vsup
let strobe_i_peak = min(min(si_peak_1, si_peak_2), si_peak_3) / vsup
let arm_lead_ps = min(min(arm_lead_1, arm_lead_2), arm_lead_3)
let stray_strobes = strays_1 + strays_2 + strays_3
let wrong_1 = (data_i_1 lt vh) + (data_q_1 lt vh) + (sign_i_1 lt vh) + (sign_q_1 lt vh)
let wrong_2 = (data_i_2 gt vh) + (data_q_2 gt vh) + (sign_i_2 gt vh) + (sign_q_2 gt vh)
let wrong_3 = (data_i_3 lt vh) + (data_q_3 lt vh) + (sign_i_3 lt vh) + (sign_q_3 lt vh)
let bad_writes = wrong_1 + wrong_2 + wrong_3
print ck_duty d1_ps load_offset_1 load_offset_2 load_offset_3 load_after_clk_fs_ps
print arm_lead_1 arm_lead_2 arm_lead_3
print sq_width_1 sq_width_2 sq_width_3 si_width_1 si_width_2 si_width_3
print sq_peak_1 sq_peak_2 sq_peak_3 si_peak_1 si_peak_2 si_peak_3
print strays_1 strays_2 strays_3
print strobe_q_width_ps strobe_i_width_ps strobe_q_peak strobe_i_peak arm_lead_ps stray_strobes bad_writes
.endc
.end
