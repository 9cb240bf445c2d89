* lo_driver testbench
.include circuits/lo_driver.spice

* SUPPLIES
* The transmit copies and the check registers run from vdd_tx, so the power
* figure covers lo_driver and its loads only.
vdut vdd 0 {vdd}
vtx vdd_tx 0 {vdd}

* LO PHASES
vlo0 lo0_src 0 pulse(0 {vdd} 0.2n 25p 25p 225p 1n)
vlo90 lo90_src 0 pulse(0 {vdd} 0.45n 25p 25p 225p 1n)
vlo180 lo180_src 0 pulse(0 {vdd} 0.7n 25p 25p 225p 1n)
vlo270 lo270_src 0 pulse(0 {vdd} 0.95n 25p 25p 225p 1n)
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* TRANSMIT BRANCH
Xtx0 lo0 tx0 vdd_tx 0 lo_last
Xtx90 lo90 tx90 vdd_tx 0 lo_last
Xtx180 lo180 tx180 vdd_tx 0 lo_last
Xtx270 lo270 tx270 vdd_tx 0 lo_last
ctx0 tx0 0 300f
ctx90 tx90 0 300f
ctx180 tx180 0 300f
ctx270 tx270 0 300f

* RESET, LOAD AND SIGNS
* load is a level that rises 0.33 ns ahead of a lo270 rising edge and falls 0.53 ns ahead of
* another, four cycles later. Each change must give one strobe pair, and the cycles between none.
* reset_n falls again at 8.8 ns, with both signs loaded high, and must clear them.
vreset reset_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 8.8n {vdd} 8.85n 0)
rreset reset_src reset_n 1k
vload load_src 0 pwl(0 0 1.605n 0 1.655n {vdd} 5.405n {vdd} 5.455n 0)
rload load_src load 1k
vsign_i sign_i_src 0 pwl(0 0 5.275n 0 5.325n {vdd})
vsign_q sign_q_src 0 pwl(0 0 5.275n 0 5.325n {vdd})
rsign_i sign_i_src sign_i 1k
rsign_q sign_q_src sign_q 1k

* LOAD SETUP AND HOLD
* Two spare latches on a copy of lo180 see load edges 150 ps before (setup)
* and exactly at (hold) the closing edges at 1.96, 2.96 and 3.96 ns, where lo270
* rises. The source edges lead by about 7 ps to make up for the delay of the
* 1 kohm input.
vcheck_clock check_clock_src 0 pulse(0 {vdd} 0.7n 25p 25p 225p 1n)
rcheck_clock check_clock_src check_clock 50
vsetup setup_src 0 pwl(0 0 1.7795n 0 1.8295n {vdd} 2.7795n {vdd} 2.8295n 0)
rsetup setup_src setup_d 1k
Xsetup check_clock setup_d reset_n setup_q setup_q_b vdd_tx 0 lo_load_latch
vhold hold_src 0 pwl(0 0 1.9315n 0 1.9815n {vdd} 2.9315n {vdd} 2.9815n 0)
rhold hold_src hold_d 1k
Xhold check_clock hold_d reset_n hold_q hold_q_b vdd_tx 0 lo_load_latch
csetup_q setup_q 0 8f
chold_q hold_q 0 8f

* DEVICE UNDER TEST
Xdut lo0 lo90 lo180 lo270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib lo_qb strobe_i strobe_q vdd 0 lo_driver
cip lo_ip 0 300f
cin lo_in 0 300f
cqp lo_qp 0 300f
cqn lo_qn 0 300f
cib lo_ib 0 300f
cqb lo_qb 0 300f
cstrobe_i strobe_i 0 250f
cstrobe_q strobe_q 0 250f

* INITIAL STATE
* Every latch of lo_driver starts from reset.

.control
set num_threads=1
save v(lo0) v(lo90) v(lo180) v(lo270) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(lo_ib) v(lo_qb)
+ v(strobe_i) v(strobe_q) v(load) v(vdd) i(vdut) v(xdut.load_reg) v(xdut.load_reg_b) v(xdut.load_prev) v(xdut.armed)
+ v(check_clock) v(setup_d) v(setup_q) v(hold_d) v(hold_q) v(reset_n) v(xdut.latch_i_b) v(xdut.latch_q_b)
tran 2p 9.6n 0 5p

meas tran vsup find v(vdd) at=1n
let vh = 0.5 * vsup
let v20 = 0.2 * vsup
let v80 = 0.8 * vsup

* EDGES WITH SIGNS LOW
meas tran a0r when v(lo0)=$&vh rise=1 td=3.1n
meas tran a0f when v(lo0)=$&vh fall=1 td=3.1n
meas tran a180r when v(lo180)=$&vh rise=1 td=3.1n
meas tran a180f when v(lo180)=$&vh fall=1 td=3.1n
meas tran a90r when v(lo90)=$&vh rise=1 td=3.35n
meas tran a90f when v(lo90)=$&vh fall=1 td=3.35n
meas tran a270r when v(lo270)=$&vh rise=1 td=3.35n
meas tran a270f when v(lo270)=$&vh fall=1 td=3.35n
meas tran aipr when v(lo_ip)=$&vh rise=1 td=$&a0r
meas tran aipf when v(lo_ip)=$&vh fall=1 td=$&a0f
meas tran ainr when v(lo_in)=$&vh rise=1 td=$&a180r
meas tran ainf when v(lo_in)=$&vh fall=1 td=$&a180f
meas tran aqpr when v(lo_qp)=$&vh rise=1 td=$&a90r
meas tran aqpf when v(lo_qp)=$&vh fall=1 td=$&a90f
meas tran aqnr when v(lo_qn)=$&vh rise=1 td=$&a270r
meas tran aqnf when v(lo_qn)=$&vh fall=1 td=$&a270f

meas tran aibf1 when v(lo_ib)=$&vh fall=1 td=$&a0r
meas tran aibr1 when v(lo_ib)=$&vh rise=1 td=$&a0f
meas tran aibf2 when v(lo_ib)=$&vh fall=1 td=$&a180r
meas tran aibr2 when v(lo_ib)=$&vh rise=1 td=$&a180f
meas tran aqbf1 when v(lo_qb)=$&vh fall=1 td=$&a90r
meas tran aqbr1 when v(lo_qb)=$&vh rise=1 td=$&a90f
meas tran aqbf2 when v(lo_qb)=$&vh fall=1 td=$&a270r
meas tran aqbr2 when v(lo_qb)=$&vh rise=1 td=$&a270f

* EDGES WITH SIGNS HIGH
meas tran b0r when v(lo0)=$&vh rise=1 td=7.1n
meas tran b0f when v(lo0)=$&vh fall=1 td=7.1n
meas tran b180r when v(lo180)=$&vh rise=1 td=7.1n
meas tran b180f when v(lo180)=$&vh fall=1 td=7.1n
meas tran b90r when v(lo90)=$&vh rise=1 td=7.35n
meas tran b90f when v(lo90)=$&vh fall=1 td=7.35n
meas tran b270r when v(lo270)=$&vh rise=1 td=7.35n
meas tran b270f when v(lo270)=$&vh fall=1 td=7.35n
meas tran bipr when v(lo_ip)=$&vh rise=1 td=$&b180r
meas tran bipf when v(lo_ip)=$&vh fall=1 td=$&b180f
meas tran binr when v(lo_in)=$&vh rise=1 td=$&b0r
meas tran binf when v(lo_in)=$&vh fall=1 td=$&b0f
meas tran bqpr when v(lo_qp)=$&vh rise=1 td=$&b270r
meas tran bqpf when v(lo_qp)=$&vh fall=1 td=$&b270f
meas tran bqnr when v(lo_qn)=$&vh rise=1 td=$&b90r
meas tran bqnf when v(lo_qn)=$&vh fall=1 td=$&b90f

* LINE EDGE RATES
meas tran ip_tr trig v(lo_ip) val=$&v20 rise=1 td=$&a0r targ v(lo_ip) val=$&v80 rise=1 td=$&a0r
meas tran ip_tf trig v(lo_ip) val=$&v80 fall=1 td=$&a0f targ v(lo_ip) val=$&v20 fall=1 td=$&a0f
meas tran in_tr trig v(lo_in) val=$&v20 rise=1 td=$&a180r targ v(lo_in) val=$&v80 rise=1 td=$&a180r
meas tran in_tf trig v(lo_in) val=$&v80 fall=1 td=$&a180f targ v(lo_in) val=$&v20 fall=1 td=$&a180f
meas tran qp_tr trig v(lo_qp) val=$&v20 rise=1 td=$&a90r targ v(lo_qp) val=$&v80 rise=1 td=$&a90r
meas tran qp_tf trig v(lo_qp) val=$&v80 fall=1 td=$&a90f targ v(lo_qp) val=$&v20 fall=1 td=$&a90f
meas tran qn_tr trig v(lo_qn) val=$&v20 rise=1 td=$&a270r targ v(lo_qn) val=$&v80 rise=1 td=$&a270r
meas tran qn_tf trig v(lo_qn) val=$&v80 fall=1 td=$&a270f targ v(lo_qn) val=$&v20 fall=1 td=$&a270f
meas tran ib_tr trig v(lo_ib) val=$&v20 rise=1 td=$&a0f targ v(lo_ib) val=$&v80 rise=1 td=$&a0f
meas tran ib_tf trig v(lo_ib) val=$&v80 fall=1 td=$&a0r targ v(lo_ib) val=$&v20 fall=1 td=$&a0r
meas tran qb_tr trig v(lo_qb) val=$&v20 rise=1 td=$&a90f targ v(lo_qb) val=$&v80 rise=1 td=$&a90f
meas tran qb_tf trig v(lo_qb) val=$&v80 fall=1 td=$&a90r targ v(lo_qb) val=$&v20 fall=1 td=$&a90r

* STROBES
meas tran sq1r when v(strobe_q)=$&vh rise=1
meas tran sq1f when v(strobe_q)=$&vh fall=1
meas tran sq2r when v(strobe_q)=$&vh rise=2
meas tran sq2f when v(strobe_q)=$&vh fall=2
meas tran si1r when v(strobe_i)=$&vh rise=1
meas tran si1f when v(strobe_i)=$&vh fall=1
meas tran si2r when v(strobe_i)=$&vh rise=2
meas tran si2f when v(strobe_i)=$&vh fall=2
meas tran sq1_lo0 when v(lo0)=$&vh rise=1 td=2.1n
meas tran si1_lo90 when v(lo90)=$&vh rise=1 td=2.1n
meas tran sq2_lo0 when v(lo0)=$&vh rise=1 td=6.1n
meas tran si2_lo90 when v(lo90)=$&vh rise=1 td=6.1n
meas tran sq_area integ v(strobe_q) from=0.5n to=9n
meas tran si_area integ v(strobe_i) from=0.5n to=9n

* QUIET CYCLES
* Before the first change of load and between the two, no strobe may open.
meas tran sq_quiet_1 integ v(strobe_q) from=0.5n to=2.3n
meas tran sq_quiet_2 integ v(strobe_q) from=3.2n to=6.3n
meas tran sq_quiet_3 integ v(strobe_q) from=7.2n to=9n
meas tran si_quiet_1 integ v(strobe_i) from=0.5n to=2.3n
meas tran si_quiet_2 integ v(strobe_i) from=3.2n to=6.3n
meas tran si_quiet_3 integ v(strobe_i) from=7.2n to=9n

* LOAD CHANGE
* The latch passes each change while lo180 is high, and armed must settle before lo0 opens
* strobe_q. The register clears armed one cycle later, after lo90 closes strobe_i and before
* the next lo0.
meas tran event_lo180 when v(lo180)=$&vh rise=1 td=1.6n
meas tran event_rise when v(xdut.load_reg)=$&vh rise=1 td=1.6n
meas tran event_armed when v(xdut.armed)=$&vh rise=1 td=1.6n
meas tran event_lo0_open when v(lo0)=$&vh rise=1 td=2.1n
meas tran event_lo90_close when v(lo90)=$&vh fall=1 td=2.6n
meas tran event_fall when v(xdut.armed)=$&vh fall=1 td=2.6n
meas tran event_lo0_next when v(lo0)=$&vh rise=1 td=3.1n
meas tran event_lo180_2 when v(lo180)=$&vh rise=1 td=5.6n
meas tran event_rise_2 when v(xdut.load_reg_b)=$&vh rise=1 td=5.6n
meas tran event_armed_2 when v(xdut.armed)=$&vh rise=1 td=5.6n
meas tran event_lo0_open_2 when v(lo0)=$&vh rise=1 td=6.1n

* PULSE COUNTS AROUND THE SWAP
* Windows and samples follow the measured line delay. The count windows open and
* close in the middle of a gap between pulses of the lines they count.
let delay = aipr - a0r
let i_from = 5.0875n + delay
let i_to = 8.5875n + delay
let q_from = 4.8375n + delay
let q_to = 8.3375n + delay
meas tran ip_area integ v(lo_ip) from=$&i_from to=$&i_to
meas tran in_area integ v(lo_in) from=$&i_from to=$&i_to
meas tran ib_area integ v(lo_ib) from=$&i_from to=$&i_to
meas tran qp_area integ v(lo_qp) from=$&q_from to=$&q_to
meas tran qn_area integ v(lo_qn) from=$&q_from to=$&q_to
meas tran qb_area integ v(lo_qb) from=$&q_from to=$&q_to

* SLOT SAMPLES AROUND THE SWAP
let at_lo90_5 = 5.5875n + delay
let at_lo180_5 = 5.8375n + delay
let at_lo270_5 = 6.0875n + delay
let at_lo0_6 = 6.3375n + delay
let at_lo90_6 = 6.5875n + delay
let at_lo180_6 = 6.8375n + delay
let at_lo270_6 = 7.0875n + delay
let at_lo0_7 = 7.3375n + delay
meas tran ip_s1 find v(lo_ip) at=$&at_lo180_5
meas tran ip_s2 find v(lo_ip) at=$&at_lo0_6
meas tran ip_s3 find v(lo_ip) at=$&at_lo180_6
meas tran ip_s4 find v(lo_ip) at=$&at_lo0_7
meas tran in_s1 find v(lo_in) at=$&at_lo180_5
meas tran in_s2 find v(lo_in) at=$&at_lo0_6
meas tran in_s3 find v(lo_in) at=$&at_lo180_6
meas tran in_s4 find v(lo_in) at=$&at_lo0_7
meas tran qp_s1 find v(lo_qp) at=$&at_lo90_5
meas tran qp_s2 find v(lo_qp) at=$&at_lo270_5
meas tran qp_s3 find v(lo_qp) at=$&at_lo90_6
meas tran qp_s4 find v(lo_qp) at=$&at_lo270_6
meas tran qn_s1 find v(lo_qn) at=$&at_lo90_5
meas tran qn_s2 find v(lo_qn) at=$&at_lo270_5
meas tran qn_s3 find v(lo_qn) at=$&at_lo90_6
meas tran qn_s4 find v(lo_qn) at=$&at_lo270_6

* PULSES NEXT TO THE SWAP
* Last pulse from the old phase and first pulse from the new one, each found
* after the rising and falling edge of its own phase.
meas tran ip_old_r when v(lo_ip)=$&vh rise=1 td=6.2n
meas tran ip_old_f when v(lo_ip)=$&vh fall=1 td=6.45n
meas tran ip_new_r when v(lo_ip)=$&vh rise=1 td=6.7n
meas tran ip_new_f when v(lo_ip)=$&vh fall=1 td=6.95n
meas tran in_old_r when v(lo_in)=$&vh rise=1 td=5.7n
meas tran in_old_f when v(lo_in)=$&vh fall=1 td=5.95n
meas tran in_new_r when v(lo_in)=$&vh rise=1 td=7.2n
meas tran in_new_f when v(lo_in)=$&vh fall=1 td=7.45n
meas tran qp_old_r when v(lo_qp)=$&vh rise=1 td=5.45n
meas tran qp_old_f when v(lo_qp)=$&vh fall=1 td=5.7n
meas tran qp_new_r when v(lo_qp)=$&vh rise=1 td=6.95n
meas tran qp_new_f when v(lo_qp)=$&vh fall=1 td=7.2n
meas tran qn_old_r when v(lo_qn)=$&vh rise=1 td=5.95n
meas tran qn_old_f when v(lo_qn)=$&vh fall=1 td=6.2n
meas tran qn_new_r when v(lo_qn)=$&vh rise=1 td=6.45n
meas tran qn_new_f when v(lo_qn)=$&vh fall=1 td=6.7n

* SETUP AND HOLD CHECK
meas tran clock_1 when v(check_clock)=$&vh rise=2
meas tran clock_2 when v(check_clock)=$&vh rise=3
meas tran setup_rise when v(setup_d)=$&vh rise=1
meas tran setup_fall when v(setup_d)=$&vh fall=1
meas tran hold_rise when v(hold_d)=$&vh rise=1
meas tran hold_fall when v(hold_d)=$&vh fall=1
meas tran setup_q1 find v(setup_q) at=2.4n
meas tran setup_q2 find v(setup_q) at=3.4n
meas tran hold_q1 find v(hold_q) at=2.4n
meas tran hold_q2 find v(hold_q) at=3.4n
meas tran hold_q3 find v(hold_q) at=4.4n

* RESET
meas tran reset_at when v(reset_n)=$&vh fall=1 td=8n
meas tran reset_sign_i when v(xdut.latch_i_b)=$&vh fall=1 td=8n
meas tran reset_sign_q when v(xdut.latch_q_b)=$&vh fall=1 td=8n
meas tran reset_i_end find v(xdut.latch_i_b) at=9.6n
meas tran reset_q_end find v(xdut.latch_q_b) at=9.6n

* POWER
* The first four cycles hold one load event and the last two of them are idle, so
* one event in eight cycles costs the four-cycle energy plus two more idle pairs.
meas tran q_event integ i(vdut) from=1.2125n to=5.2125n
meas tran q_idle integ i(vdut) from=3.2125n to=5.2125n

* RESULTS
let ps = 1e12
let ip_rise = (aipr - a0r) * ps
let ip_fall = (aipf - a0r) * ps
let qp_rise = (aqpr - a0r) * ps
let qp_fall = (aqpf - a0r) * ps
let in_rise = (ainr - a0r) * ps
let in_fall = (ainf - a0r) * ps
let qn_rise = (aqnr - a0r) * ps
let qn_fall = (aqnf - a0r) * ps
let ib_fall = (aibf1 - a0r) * ps
let ib_rise = (aibr1 - a0r) * ps
let qb_fall = (aqbf1 - a0r) * ps
let qb_rise = (aqbr1 - a0r) * ps
print ip_rise ip_fall qp_rise qp_fall in_rise in_fall qn_rise qn_fall ib_fall ib_rise qb_fall qb_rise

let ip_width = (aipf - aipr) * ps
let in_width = (ainf - ainr) * ps
let qp_width = (aqpf - aqpr) * ps
let qn_width = (aqnf - aqnr) * ps
let ib_low_width = (aibr1 - aibf1) * ps
let qb_low_width = (aqbr1 - aqbf1) * ps
print ip_width in_width qp_width qn_width ib_low_width qb_low_width

let iq_spacing_rise = (aqpr - aipr) * ps
let iq_spacing_fall = (aqpf - aipf) * ps
let qi_spacing_rise = (ainr - aqpr) * ps
let qi_spacing_fall = (ainf - aqpf) * ps
let iq_spacing_rise_n = (aqnr - ainr) * ps
let iq_spacing_fall_n = (aqnf - ainf) * ps
print iq_spacing_rise iq_spacing_fall qi_spacing_rise qi_spacing_fall iq_spacing_rise_n iq_spacing_fall_n

let ib_align_ip_rise = (aibf1 - aipr) * ps
let ib_align_ip_fall = (aibr1 - aipf) * ps
let ib_align_in_rise = (aibf2 - ainr) * ps
let ib_align_in_fall = (aibr2 - ainf) * ps
let qb_align_qp_rise = (aqbf1 - aqpr) * ps
let qb_align_qp_fall = (aqbr1 - aqpf) * ps
let qb_align_qn_rise = (aqbf2 - aqnr) * ps
let qb_align_qn_fall = (aqbr2 - aqnf) * ps
print ib_align_ip_rise ib_align_ip_fall ib_align_in_rise ib_align_in_fall
print qb_align_qp_rise qb_align_qp_fall qb_align_qn_rise qb_align_qn_fall

let sign_skew_ip_rise = ((bipr - b180r) - (aipr - a0r)) * ps
let sign_skew_ip_fall = ((bipf - b180f) - (aipf - a0f)) * ps
let sign_skew_in_rise = ((binr - b0r) - (ainr - a180r)) * ps
let sign_skew_in_fall = ((binf - b0f) - (ainf - a180f)) * ps
let sign_skew_qp_rise = ((bqpr - b270r) - (aqpr - a90r)) * ps
let sign_skew_qp_fall = ((bqpf - b270f) - (aqpf - a90f)) * ps
let sign_skew_qn_rise = ((bqnr - b90r) - (aqnr - a270r)) * ps
let sign_skew_qn_fall = ((bqnf - b90f) - (aqnf - a270f)) * ps
print sign_skew_ip_rise sign_skew_ip_fall sign_skew_in_rise sign_skew_in_fall
print sign_skew_qp_rise sign_skew_qp_fall sign_skew_qn_rise sign_skew_qn_fall

let ip_tr_ps = ip_tr * ps
let ip_tf_ps = ip_tf * ps
let in_tr_ps = in_tr * ps
let in_tf_ps = in_tf * ps
let qp_tr_ps = qp_tr * ps
let qp_tf_ps = qp_tf * ps
let qn_tr_ps = qn_tr * ps
let qn_tf_ps = qn_tf * ps
let ib_tr_ps = ib_tr * ps
let ib_tf_ps = ib_tf * ps
let qb_tr_ps = qb_tr * ps
let qb_tf_ps = qb_tf * ps
print ip_tr_ps ip_tf_ps in_tr_ps in_tf_ps qp_tr_ps qp_tf_ps qn_tr_ps qn_tf_ps ib_tr_ps ib_tf_ps qb_tr_ps qb_tf_ps

let strobe_q_width_1 = (sq1f - sq1r) * ps
let strobe_q_width_2 = (sq2f - sq2r) * ps
let strobe_i_width_1 = (si1f - si1r) * ps
let strobe_i_width_2 = (si2f - si2r) * ps
let strobe_q_delay_1 = (sq1r - sq1_lo0) * ps
let strobe_q_delay_2 = (sq2r - sq2_lo0) * ps
let strobe_i_delay_1 = (si1r - si1_lo90) * ps
let strobe_i_delay_2 = (si2r - si2_lo90) * ps
let strobe_q_count = sq_area / (vsup * (sq1f - sq1r))
let strobe_i_count = si_area / (vsup * (si1f - si1r))
print strobe_q_width_1 strobe_q_width_2 strobe_i_width_1 strobe_i_width_2
print strobe_q_delay_1 strobe_q_delay_2 strobe_i_delay_1 strobe_i_delay_2 strobe_q_count strobe_i_count

let ip_count = ip_area / (vsup * (aipf - aipr))
let in_count = in_area / (vsup * (ainf - ainr))
let qp_count = qp_area / (vsup * (aqpf - aqpr))
let qn_count = qn_area / (vsup * (aqnf - aqnr))
let ib_count = (vsup * (i_to - i_from) - ib_area) / (vsup * (aibr1 - aibf1))
let qb_count = (vsup * (q_to - q_from) - qb_area) / (vsup * (aqbr1 - aqbf1))
print ip_count in_count qp_count qn_count ib_count qb_count

let ip_swap_width_error = max(abs(ip_old_f - ip_old_r - aipf + aipr), abs(ip_new_f - ip_new_r - aipf + aipr)) * ps
let in_swap_width_error = max(abs(in_old_f - in_old_r - ainf + ainr), abs(in_new_f - in_new_r - ainf + ainr)) * ps
let qp_swap_width_error = max(abs(qp_old_f - qp_old_r - aqpf + aqpr), abs(qp_new_f - qp_new_r - aqpf + aqpr)) * ps
let qn_swap_width_error = max(abs(qn_old_f - qn_old_r - aqnf + aqnr), abs(qn_new_f - qn_new_r - aqnf + aqnr)) * ps
print ip_swap_width_error in_swap_width_error qp_swap_width_error qn_swap_width_error

* After the swap lo_ip moves from lo0 to lo180 slots and lo_in the other way,
* lo_qp moves from lo90 to lo270 slots and lo_qn the other way. Counts catch a
* missing or extra pulse, and the pulses next to the swap must keep their width
* within 3 ps.
let tol = 0.1
let width_tol = 3
let slots_i = ip_s1 lt vh and ip_s2 gt vh and ip_s3 gt vh and ip_s4 lt vh and in_s1 gt vh and in_s2 lt vh and in_s3 lt vh and in_s4 gt vh
let slots_q = qp_s1 gt vh and qp_s2 lt vh and qp_s3 lt vh and qp_s4 gt vh and qn_s1 lt vh and qn_s2 gt vh and qn_s3 gt vh and qn_s4 lt vh
let counts_i = abs(ip_count - 4) lt tol and abs(in_count - 3) lt tol and abs(ib_count - 7) lt tol
let counts_q = abs(qp_count - 3) lt tol and abs(qn_count - 4) lt tol and abs(qb_count - 7) lt tol
let widths_i = ip_swap_width_error lt width_tol and in_swap_width_error lt width_tol
let widths_q = qp_swap_width_error lt width_tol and qn_swap_width_error lt width_tol
let sign_swap_ok_i = slots_i and counts_i and widths_i
let sign_swap_ok_q = slots_q and counts_q and widths_q
let strobe_quiet = (sq_quiet_1 + sq_quiet_2 + sq_quiet_3 + si_quiet_1 + si_quiet_2 + si_quiet_3) / (vsup * (sq1f - sq1r))
let strobe_ok = abs(strobe_q_count - 2) lt tol and abs(strobe_i_count - 2) lt tol and strobe_quiet lt tol
print strobe_quiet sign_swap_ok_i sign_swap_ok_q strobe_ok

let event_delay = max(event_rise - event_lo180, event_rise_2 - event_lo180_2) * ps
let event_margin = min(event_lo0_open - event_armed, event_lo0_open_2 - event_armed_2) * ps
let event_fall_lag = (event_fall - event_lo90_close) * ps
let event_fall_margin = (event_lo0_next - event_fall) * ps
print event_delay event_margin event_fall_lag event_fall_margin

let load_setup_rise = (clock_1 - setup_rise) * ps
let load_setup_fall = (clock_2 - setup_fall) * ps
let load_hold_rise = (hold_rise - clock_1) * ps
let load_hold_fall = (hold_fall - clock_2) * ps
let load_setup_ok = setup_q1 gt vh and setup_q2 lt vh
let load_hold_ok = hold_q1 lt vh and hold_q2 gt vh and hold_q3 lt vh
print load_setup_rise load_setup_fall load_hold_rise load_hold_fall load_setup_ok load_hold_ok

let power_mw = -(q_event + 2 * q_idle) * vsup / 8n * 1e3
let power_idle_mw = -q_idle * vsup / 2n * 1e3
print power_mw power_idle_mw

* Reset must clear both signs loaded high: each latch_b falls and ends below 20% of vdd.
let reset_clear_i_ps = (reset_sign_i - reset_at) * ps
let reset_clear_q_ps = (reset_sign_q - reset_at) * ps
let reset_clears_signs = reset_i_end lt v20 and reset_q_end lt v20
print reset_clear_i_ps reset_clear_q_ps reset_clears_signs
.endc

.end
