power: whole core at full scale I-only, with an ammeter in the supply of each block (make power)
.include circuits/lo_divider.spice
.include circuits/lo_buffer.spice
.include circuits/lo_driver.spice
.include circuits/sample_clock.spice
.include circuits/cell_driver.spice
.include build/power/dac_array.spice
.include build/power/mondra.spice
.include circuits/tail_bias.spice
.include benches/frontend.inc
.include benches/stimulus.inc
.include benches/core.inc

.param fc=1e9 r_load=50 r_step=0 t_step=1 tone_amp=0 tone_phase=0
.param t_clock=0 t_stop=1 t_reset=0.30n t_load1=0.9n t_load2=5.9n
.param code_i=1023 code_q=0 negative_i=0 negative_q=0

.options method=gear reltol=1e-4
.save v(lo_tx0) v(vdd_pin) v(vct_pin) i(v.xdut.vdivider) i(v.xdut.vbuffer) i(v.xdut.vdriver) i(v.xdut.vsample) i(v.xdut.vcell)
+ i(v.xdut.vbias) i(vsupply) i(vcentre)

.control
set num_threads=1
tran 2p 7.8n 0 5p

* WINDOWS
* Two quiet LO cycles from the first lo_tx0 edge after 3.2 ns, then two cycles that hold the
* second load. They are weighed 3 to 1, as one load in eight cycles, like the fullscale bench.
let supply = vecmax(v(vdd_pin))
let centre = vecmax(v(vct_pin))
let half = 0.5*supply
meas tran quiet_start when v(lo_tx0)=$&half rise=1 td=3.2n
let quiet_stop = quiet_start + 2e-9
let load_stop = quiet_start + 4e-9
let reference = i(vsupply) + i(v.xdut.vdivider) + i(v.xdut.vbuffer) + i(v.xdut.vdriver) + i(v.xdut.vsample) + i(v.xdut.vcell) + i(v.xdut.vbias)
meas tran e_divider_quiet integ i(v.xdut.vdivider) from=$&quiet_start to=$&quiet_stop
meas tran e_divider_load integ i(v.xdut.vdivider) from=$&quiet_stop to=$&load_stop
meas tran e_buffer_quiet integ i(v.xdut.vbuffer) from=$&quiet_start to=$&quiet_stop
meas tran e_buffer_load integ i(v.xdut.vbuffer) from=$&quiet_stop to=$&load_stop
meas tran e_driver_quiet integ i(v.xdut.vdriver) from=$&quiet_start to=$&quiet_stop
meas tran e_driver_load integ i(v.xdut.vdriver) from=$&quiet_stop to=$&load_stop
meas tran e_sample_quiet integ i(v.xdut.vsample) from=$&quiet_start to=$&quiet_stop
meas tran e_sample_load integ i(v.xdut.vsample) from=$&quiet_stop to=$&load_stop
meas tran e_cell_quiet integ i(v.xdut.vcell) from=$&quiet_start to=$&quiet_stop
meas tran e_cell_load integ i(v.xdut.vcell) from=$&quiet_stop to=$&load_stop
meas tran e_bias_quiet integ i(v.xdut.vbias) from=$&quiet_start to=$&quiet_stop
meas tran e_bias_load integ i(v.xdut.vbias) from=$&quiet_stop to=$&load_stop
meas tran e_reference_quiet integ reference from=$&quiet_start to=$&quiet_stop
meas tran e_reference_load integ reference from=$&quiet_stop to=$&load_stop
meas tran e_tail_quiet integ i(vcentre) from=$&quiet_start to=$&quiet_stop
meas tran e_tail_load integ i(vcentre) from=$&quiet_stop to=$&load_stop

* RESULTS
* The ammeters inside the core read positive, the bench sources negative. The bias figure
* holds the reference current, which comes from vdd_pin as in the whole-core benches.
let scale = 1e3/8e-9
let divider_mw = scale*supply*(3*e_divider_quiet + e_divider_load)
let buffer_mw = scale*supply*(3*e_buffer_quiet + e_buffer_load)
let driver_mw = scale*supply*(3*e_driver_quiet + e_driver_load)
let sample_mw = scale*supply*(3*e_sample_quiet + e_sample_load)
let cell_mw = scale*supply*(3*e_cell_quiet + e_cell_load)
let bias_mw = scale*supply*(3*e_bias_quiet + e_bias_load - 3*e_reference_quiet - e_reference_load)
let tail_mw = -scale*centre*(3*e_tail_quiet + e_tail_load)
let load_strobe_mw = scale*supply*(e_driver_load - e_driver_quiet + e_cell_load - e_cell_quiet)
let total_mw = divider_mw + buffer_mw + driver_mw + sample_mw + cell_mw + bias_mw + tail_mw
print divider_mw buffer_mw driver_mw sample_mw cell_mw bias_mw tail_mw load_strobe_mw total_mw
.endc
.end
