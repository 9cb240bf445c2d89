lo_path: divider, shared buffer and LO driver together, lines loaded as in the core
.include circuits/lo_divider.spice
.include circuits/lo_buffer.spice
.include circuits/lo_driver.spice
.include circuits/sample_clock.spice

.param fc=1e9
Vsupply supply 0 {vdd}
Vtransmit tx_supply 0 {vdd}
Vck_p ck_p_src 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Vck_n ck_n_src 0 pulse({vdd} 0 0 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50
Vreset reset_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
Rreset reset_src reset_n 1k
Vload load_src 0 pwl(0 0 0.9n 0 0.95n {vdd})
Rload load_src load 1k
Vsign_i sign_i 0 0
Vsign_q sign_q 0 0

Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 supply 0 lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 supply 0 lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib lo_qb strobe_i strobe_q supply 0 lo_driver

* SAMPLE CLOCK
* It loads the LO phases as in the core, and its output sees select's clock input.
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

* LINE LOADS
* 36 cell-driver inputs and the wire along them: about 3.8 fF a cell on the phase lines, 5 fF on
* the MID lines and 7 fF on the strobes, with 80 fF of wire.
Cip lo_ip 0 220f
Cqp lo_qp 0 220f
Cin lo_in 0 220f
Cqn lo_qn 0 220f
Cib lo_ib 0 260f
Cqb lo_qb 0 260f
Csi strobe_i 0 330f
Csq strobe_q 0 330f

* INITIAL STATE
* Both sign latches start low, as the first strobes will load them, so the lines carry their own
* phases from the first cycle and no line is swapped before the first load.
.ic v(xdriver.sel_i)=0 v(xdriver.sel_q)=0

* The sample clock's register stacks float in the operating point while reset holds them, and with
* the sign latches forced by .ic the operating point failed at ss_cold. 1 Tohm from every node
* to ground gives them a level and moves nothing else.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(supply) v(lo_tx0) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(lo_ib) v(strobe_i) v(strobe_q) i(vsupply)
tran 2p 4.6n 0 5p

* WINDOWS
* The line figures are taken from the first lo_tx0 pulse after 2.4 ns, after both strobes have
* loaded the signs, and the strobe figures from the first strobes after 1.5 ns.
meas tran supply_v find v(supply) at=1n
let half = 0.5*supply_v
meas tran tx0_rise when v(lo_tx0)=$&half rise=1 td=2.4n
meas tran tx0_fall when v(lo_tx0)=$&half fall=1 td=$&tx0_rise
meas tran ip_rise when v(lo_ip)=$&half rise=1 td=$&tx0_rise
meas tran ip_fall when v(lo_ip)=$&half fall=1 td=$&ip_rise
meas tran qp_rise when v(lo_qp)=$&half rise=1 td=$&ip_rise
meas tran qp_fall when v(lo_qp)=$&half fall=1 td=$&qp_rise
meas tran in_rise when v(lo_in)=$&half rise=1 td=$&qp_rise
meas tran in_fall when v(lo_in)=$&half fall=1 td=$&in_rise
meas tran qn_rise when v(lo_qn)=$&half rise=1 td=$&in_rise
meas tran qn_fall when v(lo_qn)=$&half fall=1 td=$&qn_rise
meas tran ib_fall when v(lo_ib)=$&half fall=1 td=$&tx0_rise
meas tran ib_rise when v(lo_ib)=$&half rise=1 td=$&ib_fall
meas tran si_rise when v(strobe_i)=$&half rise=1 td=1.5n
meas tran si_fall when v(strobe_i)=$&half fall=1 td=$&si_rise
meas tran sq_rise when v(strobe_q)=$&half rise=1 td=1.5n
meas tran sq_fall when v(strobe_q)=$&half fall=1 td=$&sq_rise
meas tran ip_max max v(lo_ip) from=2.4n to=4.6n
meas tran supply_current avg i(vsupply) from=2.4n to=4.4n

* RESULTS
* Each line must follow its own phase, so lo_ip rises first and the others follow a quarter cycle
* apart. A wrong order means a sign latch that was never loaded.
let ps = 1e12
let tx0_width = (tx0_fall - tx0_rise)*ps
let ip_width = (ip_fall - ip_rise)*ps
let qp_width = (qp_fall - qp_rise)*ps
let in_width = (in_fall - in_rise)*ps
let qn_width = (qn_fall - qn_rise)*ps
let ib_low = (ib_rise - ib_fall)*ps
let line_delay = (ip_rise - tx0_rise)*ps
let strobe_i_width = (si_fall - si_rise)*ps
let strobe_q_width = (sq_fall - sq_rise)*ps
let order_ok = (qp_rise - ip_rise gt 200e-12) and (qp_rise - ip_rise lt 300e-12) and (in_rise - qp_rise gt 200e-12) and (in_rise - qp_rise lt 300e-12) and (qn_rise - in_rise gt 200e-12) and (qn_rise - in_rise lt 300e-12)
print tx0_width ip_width qp_width in_width qn_width ib_low line_delay
print strobe_i_width strobe_q_width ip_max supply_current order_ok
.endc
.end
