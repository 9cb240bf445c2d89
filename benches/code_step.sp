code_step: words and both signs change while the LO runs
.include circuits/mondra.spice
.include benches/frontend.inc
.include benches/stimulus.inc
.include benches/core_step.inc

* Code A (I +512, Q -1023) is loaded first. The pins move to code B (I -1023, Q +512) at
* t_change, and the second load comes three LO cycles after the first. The run ends three
* LO cycles after code B reaches the gates at ss_cold.
.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=3.9n t_change=3.0n
.param code_i=512 code_q=1023 negative_i=0 negative_q=1
.param code_i2=1023 code_q2=512 negative_i2=1 negative_q2=0

.save v(lo_tx0) v(xdut.lo_ib) v(xdut.lo_qb) v(xdut.strobe_i) v(xdut.strobe_q)
+ v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_in0) v(xdut.g_qn0) v(xdut.g_mid0)
+ v(xdut.g_ip20) v(xdut.g_qp20) v(xdut.g_in20) v(xdut.g_qn20) v(xdut.g_mid20)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 8.8n 0 5p
wrdata code_step.txt v(lo_tx0) v(xdut.lo_ib) v(xdut.lo_qb) v(xdut.strobe_i) v(xdut.strobe_q)
+ v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_in0) v(xdut.g_qn0) v(xdut.g_mid0)
+ v(xdut.g_ip20) v(xdut.g_qp20) v(xdut.g_in20) v(xdut.g_qn20) v(xdut.g_mid20)
.endc
.end
