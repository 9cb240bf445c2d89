rout: full-scale I-only with the receiver load stepped from 50 to 100 ohm
.include circuits/mondra.spice
.include benches/frontend.inc
.include benches/stimulus.inc
.include benches/core.inc

.param fc=1e9 r_load=50 r_step=50 t_step=5.0n tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=20n
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

* The resistance comes from the small change of the port phasors between the two loads. At
* reltol 1e-3 it moved by 9% at ff_hot, so this deck keeps 1e-4.
.options method=gear reltol=1e-4
.save i(vprobe_p) i(vprobe_n) v(outp) v(outn) v(lo_tx0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 7n 0 5p
wrdata rout.txt i(vprobe_p) i(vprobe_n) v(outp) v(outn) v(lo_tx0)
.endc
.end
