cell_pulse: one cell driver switching unit 0 of the array on lines from the bench
.include circuits/lo_driver.spice
.include circuits/cell_driver.spice
.include circuits/dac_array.spice
.include circuits/tail_bias.spice

.param period=1n line_load=235f mid_line_load=275f

* SUPPLIES
* The line drivers run from their own supply, so the cell driver's charge is its own.
Vsupply vdd_pin 0 {vdd}
Vline vdd_line 0 {vdd}
Vcentre vct_pin 0 {vct}

* REFERENCE AND TAIL RETURN
Iref vdd_pin iref 100u
Rref vdd_pin iref 1meg
Lreturn tail_rtn return_mid 500p
Rreturn return_mid 0 1.26

* OUTPUTS
* The output lines are held at vct, so each pin current is the current of its switches.
Vprobe_p vct_pin outp 0
Vprobe_n vct_pin outn 0
Vprobe_ct vct_pin ct 0

* LINES
* Each line is a copy of lo_driver's last stage into the load of 35 other cell drivers and the wire,
* fed through 50 ohm from a pulse that is low for 250 ps at half swing. lo_ib and lo_qb are low in
* both windows of their pair.
Vsource_ip source_ip 0 pulse({vdd} 0 {0.25*period - 15p} 30p 30p {0.25*period - 30p} {period})
Vsource_qp source_qp 0 pulse({vdd} 0 {0.50*period - 15p} 30p 30p {0.25*period - 30p} {period})
Vsource_in source_in 0 pulse({vdd} 0 {0.75*period - 15p} 30p 30p {0.25*period - 30p} {period})
Vsource_qn source_qn 0 pulse({vdd} 0 {1.00*period - 15p} 30p 30p {0.25*period - 30p} {period})
Vsource_ib source_ib 0 pulse(0 {vdd} {0.25*period - 15p} 30p 30p {0.25*period - 30p} {0.5*period})
Vsource_qb source_qb 0 pulse(0 {vdd} {0.50*period - 15p} 30p 30p {0.25*period - 30p} {0.5*period})
Rsource_ip source_ip drive_ip 50
Rsource_qp source_qp drive_qp 50
Rsource_in source_in drive_in 50
Rsource_qn source_qn drive_qn 50
Rsource_ib source_ib drive_ib 50
Rsource_qb source_qb drive_qb 50
Xline_ip drive_ip lo_ip vdd_line 0 lo_last
Xline_qp drive_qp lo_qp vdd_line 0 lo_last
Xline_in drive_in lo_in vdd_line 0 lo_last
Xline_qn drive_qn lo_qn vdd_line 0 lo_last
Xline_ib drive_ib lo_ib vdd_line 0 lo_last
Xline_qb drive_qb lo_qb vdd_line 0 lo_last
Cline_ip lo_ip 0 {line_load}
Cline_qp lo_qp 0 {line_load}
Cline_in lo_in 0 {line_load}
Cline_qn lo_qn 0 {line_load}
Cline_ib lo_ib 0 {mid_line_load}
Cline_qb lo_qb 0 {mid_line_load}

* BITS AND STROBES
* Both latches take I = 1, Q = 0 while the strobes are high and hold it from 0.3 ns.
Vbit_i bit_i_source 0 {vdd}
Vbit_q bit_q_source 0 0
Rbit_i bit_i_source bit_i 1k
Rbit_q bit_q_source bit_q 1k
Vstrobe strobe_source 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
Rstrobe_i strobe_source strobe_i 50
Rstrobe_q strobe_source strobe_q 50

* CELL DRIVER
Xdriver bit_i bit_q strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip g_qp g_in g_qn g_mid
+ vdd_pin 0 cell_driver

* ARRAY
* Unit 0 is driven; every other cell is held in MID by bench levels.
Vgate_low gate_low 0 0
Vgate_high gate_high 0 {vdd}
Xarray
+ g_ip g_qp g_in g_qn g_mid gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high
+ gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high
+ gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high
+ gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high
+ gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high
+ gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high gate_low gate_low gate_low gate_low gate_high
+ vtail outp outn ct tail_rtn 0 dac_array
Xbias iref vtail tail_rtn vdd_pin 0 tail_bias

.options method=gear reltol=1e-4
.save v(lo_ip) v(g_ip) v(g_in) v(g_mid) v(xarray.drain0) i(vprobe_p) i(vprobe_n) i(vprobe_ct)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 3.4n 0 2p
wrdata cell_pulse.txt v(lo_ip) v(g_ip) v(g_in) v(g_mid) v(xarray.drain0) i(vprobe_p) i(vprobe_n) i(vprobe_ct)
.endc
.end
