sample_clock: divide-by-8 sample clock on the LO path, released at two points of the clock
.include circuits/lo_divider.spice
.include circuits/lo_buffer.spice
.include circuits/lo_driver.spice
.include circuits/sample_clock.spice

.param fc=1e9 t_reset=0.30n
Vsupply supply 0 {vdd}
Vsample sample_supply 0 {vdd}
Vtransmit tx_supply 0 {vdd}
Vck_p ck_p_src 0 pulse(0 {vdd} 0 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Vck_n ck_n_src 0 pulse({vdd} 0 0 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50
Vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset + 50p} {vdd})
Rreset reset_src reset_n 1k
Vload load_src 0 0
Rload load_src load 1k
Vsign_i sign_i 0 0
Vsign_q sign_q 0 0

* LO PATH AS IN THE CORE
Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 supply 0 lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 supply 0 lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib lo_qb strobe_i strobe_q supply 0 lo_driver
Xtx0 lo_tx0 tx0 tx_supply 0 lo_last
Xtx90 lo_tx90 tx90 tx_supply 0 lo_last
Xtx180 lo_tx180 tx180 tx_supply 0 lo_last
Xtx270 lo_tx270 tx270 tx_supply 0 lo_last
Ctx0 tx0 0 300f
Ctx90 tx90 0 300f
Ctx180 tx180 0 300f
Ctx270 tx270 0 300f
Cip lo_ip 0 220f
Cqp lo_qp 0 220f
Cin lo_in 0 220f
Cqn lo_qn 0 220f
Cib lo_ib 0 260f
Cqb lo_qb 0 260f
Csi strobe_i 0 330f
Csq strobe_q 0 330f

* DEVICE UNDER TEST
* Its own supply, so the power figure is the sample clock's alone. The load is the selection
* logic's clock input with its wire, as in the core benches.
Xdut lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n clk_fs sample_supply 0 sample_clock
Cclk_fs clk_fs 0 10f

* Register and gate stacks float between off transistors in reset, and without 1 Tohm from every
* node to ground the operating point failed at ss_cold after lo_driver's load latch was added.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(supply) v(reset_n) v(lo_tx90) v(lo_tx270) v(clk_fs) i(vsample)

* FIRST RELEASE
* reset_n rises while ck_p is low, 30 ps after its falling edge.
tran 2p 19n 0 5p
meas tran supply_v find v(supply) at=1n
let half = 0.5*supply_v
set half = "$&half"

* EDGES
* E1 is the first lo_tx270 rising edge after the first lo_tx90 pulse, the first ph270 of the
* divider's sequence after reset. clk_fs must rise after E1, fall after E5 and rise after E9.
meas tran release when v(reset_n)=$half rise=1
meas tran arm when v(lo_tx90)=$half rise=1 td=release
meas tran edge1 when v(lo_tx270)=$half rise=1 td=arm
let after_edge4 = edge1 + 3.5e-9
let after_edge8 = edge1 + 7.5e-9
meas tran edge5 when v(lo_tx270)=$half rise=1 td=after_edge4
meas tran edge9 when v(lo_tx270)=$half rise=1 td=after_edge8
meas tran first_rise when v(clk_fs)=$half rise=1 td=release
meas tran first_fall when v(clk_fs)=$half fall=1 td=first_rise
meas tran second_rise when v(clk_fs)=$half rise=1 td=first_fall
meas tran charge integ i(vsample) from=edge1 to=edge9
let ps = 1e12
let clk_fs_delay_rise_ps = (second_rise - edge9) * ps
let clk_fs_delay_fall_ps = (first_fall - edge5) * ps
let clk_fs_first_delay_ps = (first_rise - edge1) * ps
let clk_fs_period_ns = (second_rise - first_rise) * 1e9
let clk_fs_duty = (first_fall - first_rise) / (second_rise - first_rise)
let sample_clock_power_mw = -1e3 * charge * supply_v / (edge9 - edge1)
let first_phase_ok = clk_fs_first_delay_ps gt 0 and clk_fs_first_delay_ps lt 1000 and abs(clk_fs_period_ns - 8) lt 0.01
let arm_to_edge1_ps = (edge1 - arm) * ps
let release_to_arm_ps = (arm - release) * ps
print clk_fs_delay_rise_ps clk_fs_delay_fall_ps clk_fs_first_delay_ps clk_fs_period_ns clk_fs_duty
print sample_clock_power_mw release_to_arm_ps arm_to_edge1_ps first_phase_ok

* LATE RELEASE
* reset_n rises 180 ps later, 30 ps before ck_p rises, and the first rise must again follow E1.
alterparam t_reset=0.45n
reset
tran 2p 11n 0 5p
meas tran late_release when v(reset_n)=$half rise=1
meas tran late_arm when v(lo_tx90)=$half rise=1 td=late_release
meas tran late_edge1 when v(lo_tx270)=$half rise=1 td=late_arm
meas tran late_first_rise when v(clk_fs)=$half rise=1 td=late_release
meas tran late_first_fall when v(clk_fs)=$half fall=1 td=late_first_rise
let late_first_delay_ps = (late_first_rise - late_edge1) * 1e12
let late_phase_ok = late_first_delay_ps gt 0 and late_first_delay_ps lt 1000 and abs(late_first_fall - late_edge1 - 4e-9) lt 1e-9
print late_first_delay_ps late_phase_ok
.endc
.end
