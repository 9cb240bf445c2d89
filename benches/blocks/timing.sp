timing: one 6 ns full-scale transient of the whole core
.include circuits/lo_divider.spice
.include circuits/lo_buffer.spice
.include circuits/lo_driver.spice
.include circuits/sample_clock.spice
.include circuits/cell_driver.spice
.include circuits/dac_array.spice
.include circuits/tail_bias.spice
.include circuits/mondra.spice
.include benches/frontend.inc
.include benches/stimulus.inc
.include benches/core.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=20n
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

.options method=gear reltol=1e-4
.save i(vprobe_p) i(vprobe_n) v(lo_tx0) v(xdut.xarray.drain0) v(xdut.g_ip0) v(xdut.g_qp0) v(xdut.g_mid0) i(vsupply) i(vcentre)

.control
set num_threads=1
tran 2p 6n 0 5p
rusage totaltime
.endc
.end
