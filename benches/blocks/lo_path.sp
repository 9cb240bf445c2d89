lo_path: divider, shared buffer and LO driver together, lines loaded as in the core
.include circuits/lo_divider.spice
.include circuits/lo_buffer.spice
.include circuits/lo_driver.spice

.param fc=1e9
Vsupply supply 0 {vdd}
Vtransmit tx_supply 0 {vdd}
Vck_p ck_p_src 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Vck_n ck_n_src 0 pulse({vdd} 0 0 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50
Vreset reset_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
Rreset reset_src reset_n 1k
Vload load_src 0 pwl(0 0 0.9n 0 0.95n {vdd} 1.9n {vdd} 1.95n 0)
Rload load_src load 1k
Vsign_i sign_i 0 0
Vsign_q sign_q 0 0

Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 supply 0 lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 supply 0 lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib lo_qb strobe_i strobe_q supply 0 lo_driver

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

.options method=gear reltol=1e-4
.meas tran ip_width trig v(lo_ip) val={vdd/2} rise=3 targ v(lo_ip) val={vdd/2} fall=3
.meas tran in_width trig v(lo_in) val={vdd/2} rise=3 targ v(lo_in) val={vdd/2} fall=3
.meas tran qp_width trig v(lo_qp) val={vdd/2} rise=3 targ v(lo_qp) val={vdd/2} fall=3
.meas tran ib_low trig v(lo_ib) val={vdd/2} fall=5 targ v(lo_ib) val={vdd/2} rise=5
.meas tran tx0_width trig v(lo_tx0) val={vdd/2} rise=3 targ v(lo_tx0) val={vdd/2} fall=3
.meas tran line_delay trig v(lo_tx0) val={vdd/2} rise=3 targ v(lo_ip) val={vdd/2} rise=3
.meas tran ip_max max v(lo_ip) from=2n to=4.2n
.meas tran supply_current avg i(vsupply) from=2n to=4n
.control
set num_threads=1
tran 2p 4.2n 0 5p
.endc
.end
