* cell_driver testbench with one dac_cell32
.include circuits/cell_driver.spice
.include circuits/dac_array.spice
.include circuits/tail_bias.spice

* SUPPLIES
Vsupply supply 0 {vdd}
Vdriver supply_driver 0 {vdd}  ; driver only, for power
Vct ct_src 0 {vct}
Vsense_p ct_src outp 0
Vsense_n ct_src outn 0
Vsense_m ct_src ct 0

* TAIL BIAS
Iref supply iref 100u
Rref supply iref 1meg
Xbias iref vtail 0 supply 0 tail_bias

* LO LINES
* Each line is 250 ps wide at half swing. lo_ib and lo_qb run at twice the rate, low in both of their windows.
Vlo_ip src_ip 0 pulse(0 {vdd} 0.2375n 25p 25p 225p 1n)
Vlo_qp src_qp 0 pulse(0 {vdd} 0.4875n 25p 25p 225p 1n)
Vlo_in src_in 0 pulse(0 {vdd} 0.7375n 25p 25p 225p 1n)
Vlo_qn src_qn 0 pulse(0 {vdd} 0.9875n 25p 25p 225p 1n)
Vlo_ib src_ib 0 pulse({vdd} 0 0.2375n 25p 25p 225p 0.5n)
Vlo_qb src_qb 0 pulse({vdd} 0 0.4875n 25p 25p 225p 0.5n)
Rlo_ip src_ip line_ip 50
Rlo_qp src_qp line_qp 50
Rlo_in src_in line_in 50
Rlo_qn src_qn line_qn 50
Rlo_ib src_ib line_ib 50
Rlo_qb src_qb line_qb 50
Clo_ip line_ip 0 150f
Clo_qp line_qp 0 150f
Clo_in line_in 0 150f
Clo_qn line_qn 0 150f
Clo_ib line_ib 0 150f
Clo_qb line_qb 0 150f
Vpin_ip line_ip lo_ip 0  ; input charge probe
Vpin_ib line_ib lo_ib 0  ; input charge probe
Vpin_qp line_qp lo_qp 0
Vpin_in line_in lo_in 0
Vpin_qn line_qn lo_qn 0
Vpin_qb line_qb lo_qb 0

* STROBES AND BITS
* Both latches are open through the operating point and close in their own windows. Later strobe_i pulses load
* bit_i = 0 at 2.5 ns and bit_i = 1 at 3.5 ns, the second one with the bit changing inside the open window.
* strobe_q then loads bit_q = 1 at 4.25 ns, so the cell runs with I = Q from the lo_qp pulse at 4.5 ns.
Vstrobe_i src_si 0 pwl(0 {vdd} 0.7375n {vdd} 0.7625n 0 2.4875n 0 2.5125n {vdd} 2.7375n {vdd} 2.7625n 0
+ 3.4875n 0 3.5125n {vdd} 3.7375n {vdd} 3.7625n 0)
Vstrobe_q src_sq 0 pwl(0 {vdd} 0.4875n {vdd} 0.5125n 0 4.2375n 0 4.2625n {vdd} 4.4875n {vdd} 4.5125n 0)
Rstrobe_i src_si strobe_i 50
Rstrobe_q src_sq strobe_q 50
Vbit_i src_bi 0 pwl(0 {vdd} 2.3n {vdd} 2.35n 0 3.55n 0 3.6n {vdd})
Vbit_q src_bq 0 pwl(0 0 4.05n 0 4.1n {vdd})
Rbit_i src_bi bit_i 1k
Rbit_q src_bq bit_q 1k

* DEVICE UNDER TEST
Xdriver bit_i bit_q strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip g_qp g_in g_qn g_mid
+ supply_driver 0 cell_driver
Xcell g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct 0 0 dac_cell32

.control
set num_threads=1
save v(supply) i(vsense_p) i(vsense_n) i(vsense_m) i(vdriver) i(vpin_ip) i(vpin_ib) v(drain)
+ g_ip g_in g_qp g_qn g_mid lo_ip lo_ib xdriver.nand_ip xdriver.mid_b xdriver.data_i xdriver.data_q
tran 2p 6.1n 0 2p

let ip = i(vsense_p)
let in = i(vsense_n)
let im = i(vsense_m)
let isum = ip + in + im
let drain = v(drain)
let supply_v = vecmax(v(supply))

* TAIL CURRENT
meas tran itail avg isum from=1.25n to=2.25n
let half = 0.5*itail
let tenth = 0.1*itail

* I ONLY, ONE PERIOD
* Excursion is taken from the settled drain voltage of the idle cell.
meas tran drain_rest avg drain from=3.3n to=3.4n
meas tran drain_max max drain from=1.2n to=2.3n
meas tran drain_min min drain from=1.2n to=2.3n
let drain_rise_mv = 1000*(drain_max - drain_rest)
let drain_fall_mv = 1000*(drain_rest - drain_min)
let drain_excursion_mv = 0.5*(drain_rise_mv + drain_fall_mv + abs(drain_rise_mv - drain_fall_mv))

meas tran ip_rise when ip=$&half rise=1 from=1.2n
meas tran ip_fall when ip=$&half fall=1 from=1.2n
meas tran in_rise when in=$&half rise=1 from=1.2n
meas tran in_fall when in=$&half fall=1 from=1.2n
meas tran mid_rise1 when im=$&half rise=1 from=1.4n
meas tran mid_fall1 when im=$&half fall=1 from=1.4n
meas tran mid_rise2 when im=$&half rise=1 from=1.9n
meas tran mid_fall2 when im=$&half fall=1 from=1.9n
let width_ip_ps = 1e12*(ip_fall - ip_rise)
let width_in_ps = 1e12*(in_fall - in_rise)
let width_mid1_ps = 1e12*(mid_fall1 - mid_rise1)
let width_mid2_ps = 1e12*(mid_fall2 - mid_rise2)

* CHANNEL CURRENTS
* Gate-drain overlap feeds each gate edge into the drain current (about 4.8 fF, 0.1 mA at 20 mV/ps), which
* swamps a 10% threshold. Overlap is therefore taken on the channel current, with that feedthrough added back.
* The switch stays saturated while it turns on, so the overlap capacitance is close to constant.
let cgd = 4.8e-15
let chp = ip + cgd*deriv(v(g_ip))
let chn = in + cgd*deriv(v(g_in))
let chm = im + cgd*deriv(v(g_mid))

* Overlap is the time both channel currents of a handover exceed a tenth of the tail current.
meas tran ov1_on when chp=$&tenth rise=1 from=1.2n
meas tran ov1_off when chm=$&tenth fall=1 from=1.2n
meas tran ov2_on when chm=$&tenth rise=1 from=1.4n
meas tran ov2_off when chp=$&tenth fall=1 from=1.4n
meas tran ov3_on when chn=$&tenth rise=1 from=1.7n
meas tran ov3_off when chm=$&tenth fall=1 from=1.7n
meas tran ov4_on when chm=$&tenth rise=1 from=1.9n
meas tran ov4_off when chn=$&tenth fall=1 from=1.9n
let overlap1_ps = 1e12*(ov1_off - ov1_on)
let overlap2_ps = 1e12*(ov2_off - ov2_on)
let overlap3_ps = 1e12*(ov3_off - ov3_on)
let overlap4_ps = 1e12*(ov4_off - ov4_on)

* MID current where it crosses the phase current, and the least total current over the period
let dmp = im - ip
let dmn = im - in
meas tran cross1 when dmp=0 fall=1 from=1.2n
meas tran cross2 when dmp=0 rise=1 from=1.4n
meas tran cross3 when dmn=0 fall=1 from=1.7n
meas tran cross4 when dmn=0 rise=1 from=1.9n
meas tran mid_at1 find im at=$&cross1
meas tran mid_at2 find im at=$&cross2
meas tran mid_at3 find im at=$&cross3
meas tran mid_at4 find im at=$&cross4
let mid_at = vector(4)
let mid_at[0] = mid_at1
let mid_at[1] = mid_at2
let mid_at[2] = mid_at3
let mid_at[3] = mid_at4
let mid_cross_min = vecmin(mid_at)/itail
meas tran isum_min min isum from=1.2n to=2.3n
let sum_min = isum_min/itail

* POWER
meas tran idriver avg i(vdriver) from=1.25n to=2.25n
let power_mw = -1000*idriver*supply_v

* LINE LOAD
meas tran qin_ip integ i(vpin_ip) from=1.2n to=1.4n
meas tran qin_ib integ i(vpin_ib) from=1.45n to=1.65n
let cin_ip_ff = 1e15*qin_ip/supply_v
let cin_ib_ff = 1e15*qin_ib/supply_v

* BIT CHANGES
* bit_i = 0 is loaded at 2.75 ns and must leave the lo_ip pulse before it whole and no current outside MID.
meas tran ip_rise_last when ip=$&half rise=1 from=2.2n
meas tran ip_fall_last when ip=$&half fall=1 from=2.2n
let width_ip_last_ps = 1e12*(ip_fall_last - ip_rise_last)
meas tran idle_mid_min min im from=2.8n to=3.7n
meas tran idle_p_max max ip from=2.8n to=3.7n
meas tran idle_n_max max in from=2.8n to=3.7n
let idle_ok = (idle_mid_min gt 0.98*itail) and (idle_p_max lt 0.02*itail) and (idle_n_max lt 0.02*itail)

* bit_i = 1 is loaded at 3.75 ns and the lo_in pulse that starts there must be whole.
meas tran in_rise_new when in=$&half rise=1 from=3.7n
meas tran in_fall_new when in=$&half fall=1 from=3.7n
let width_in_new_ps = 1e12*(in_fall_new - in_rise_new)

* I = Q from 4.5 ns, with 500 ps slots and MID held off
* At each handover between two switches of one output the pin current dips by the gate charge of
* the rising switch and gives it back as the other switch turns off, so the pulse width at half
* current does not show the slot. Each output is checked by the charge of one whole pulse instead,
* integrated from 100 ps before its first gate rises to 150 ps after the next output's gate rises
* (past the overlap), against the tail current times the 500 ps slot.
let gate_half = 0.5*supply_v
meas tran iq_n_on when v(g_in)=$&gate_half rise=1 from=4.6n
meas tran iq_p_on when v(g_ip)=$&gate_half rise=1 from=5.1n
meas tran iq_n_on2 when v(g_in)=$&gate_half rise=1 from=5.6n
let iq_n_from = iq_n_on - 100p
let iq_n_to = iq_p_on + 150p
let iq_p_from = iq_p_on - 100p
let iq_p_to = iq_n_on2 + 150p
meas tran iq_charge_n integ in from=$&iq_n_from to=$&iq_n_to
meas tran iq_charge_p integ ip from=$&iq_p_from to=$&iq_p_to
meas tran iq_charge_mid integ im from=$&iq_n_on to=$&iq_n_on2
* The tail current of this window is its own: the drain sits lower here than with MID in the slots.
meas tran iq_itail avg isum from=$&iq_n_on to=$&iq_n_on2
meas tran iq_mid_max max im from=4.6n to=5.85n
meas tran iq_drain_max max drain from=4.6n to=5.85n
meas tran iq_drain_min min drain from=4.6n to=5.85n
let iq_slot_n_ps = 1e12*(iq_p_on - iq_n_on)
let iq_slot_p_ps = 1e12*(iq_n_on2 - iq_p_on)
let iq_share_n = iq_charge_n/(iq_itail*500p)
let iq_share_p = iq_charge_p/(iq_itail*500p)
let iq_share_mid = iq_charge_mid/(iq_itail*(iq_n_on2 - iq_n_on))
let iq_drain_rise_mv = 1000*(iq_drain_max - drain_rest)
let iq_drain_fall_mv = 1000*(drain_rest - iq_drain_min)
let iq_mid_frac = iq_mid_max/itail
let iq_slots_ok = (abs(iq_slot_n_ps - 500) lt 10) and (abs(iq_slot_p_ps - 500) lt 10)
let iq_shares_ok = (abs(iq_share_n - 1) lt 0.03) and (abs(iq_share_p - 1) lt 0.03)
let iq_ok = (iq_mid_frac lt 0.05) and iq_slots_ok and iq_shares_ok

* RESULTS
let itail_ua = 1e6*itail
print itail_ua
print drain_rise_mv drain_fall_mv drain_excursion_mv width_ip_ps width_in_ps width_mid1_ps width_mid2_ps
print overlap1_ps overlap2_ps overlap3_ps overlap4_ps
print mid_cross_min sum_min power_mw cin_ip_ff cin_ib_ff
print width_ip_last_ps idle_ok width_in_new_ps
print iq_slot_n_ps iq_slot_p_ps iq_share_n iq_share_p iq_share_mid iq_mid_frac iq_drain_rise_mv iq_drain_fall_mv iq_ok
echo "devices = 50"
write cell_driver.raw ip in im drain g_ip g_in g_qp g_qn g_mid lo_ip lo_ib xdriver.nand_ip xdriver.mid_b
+ xdriver.data_i xdriver.data_q i(vdriver) i(vpin_ip) i(vpin_ib)
.endc
.end
