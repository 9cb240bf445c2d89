fullscale: I-only and Q-only at full scale
.include circuits/mondra.spice
.include benches/frontend.inc
.include benches/stimulus.inc
.include benches/core.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=20n
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

.save i(vprobe_p) i(vprobe_n) v(lo_tx0) v(xdut.xarray.drain0) v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_mid0) i(vsupply) i(vcentre)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 6n 0 5p
wrdata fullscale_i.txt i(vprobe_p) i(vprobe_n) v(lo_tx0) v(xdut.xarray.drain0) v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_mid0) i(vsupply) i(vcentre)

* The Q-only run releases reset at another clock phase and takes a second load, whose strobe power
* is counted in the power figure.
alterparam code_i=0
alterparam code_q=1023
alterparam t_reset=0.45n
alterparam t_load2=3.9n
reset
tran 2p 6n 0 5p
wrdata fullscale_q.txt i(vprobe_p) i(vprobe_n) v(lo_tx0) v(xdut.xarray.drain0) v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_mid0) i(vsupply) i(vcentre)
.endc
.end
