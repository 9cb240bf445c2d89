carrier_1g8: full-scale I-only at a 1.8 GHz carrier
.include circuits/mondra.spice
.include benches/frontend.inc
.include benches/stimulus.inc
.include benches/core.inc

* The fullscale timing scaled by 1/1.8. The secondary is retuned through fc.
.param fc=1.8e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.167n t_load1=0.5n t_load2=20n
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

.save i(vprobe_p) i(vprobe_n) v(lo_tx0) v(xdut.xarray.drain0) v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_mid0) i(vsupply) i(vcentre)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 2.8n 0 4p
wrdata carrier_i.txt i(vprobe_p) i(vprobe_n) v(lo_tx0) v(xdut.xarray.drain0) v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_mid0) i(vsupply) i(vcentre)
.endc
.end
