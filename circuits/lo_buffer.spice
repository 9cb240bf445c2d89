.subckt lo_buffer ph0 ph90 ph180 ph270 lo0 lo90 lo180 lo270 vdd vss
Xphase0 ph0 lo0 vdd vss lo_buffer_stage
Xphase90 ph90 lo90 vdd vss lo_buffer_stage
Xphase180 ph180 lo180 vdd vss lo_buffer_stage
Xphase270 ph270 lo270 vdd vss lo_buffer_stage
.ends lo_buffer

* SHARED STAGE
* The output node is the split point: the DAC's and the transmitter's last buffers both hang on it.
.subckt lo_buffer_stage a y vdd vss
XMp1 mid a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 10 fF on the divider gate
XMn1 mid a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 2:1 for equal edges
XMp2 y mid vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u  ; drives 120 fF, strong rise keeps 250 ps at ss_cold
XMn2 y mid vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u  ; 2:1 for equal edges
Cmid mid vss 2f  ; wire estimate
Cout y vss 20f  ; wire estimate, 100 um to both last buffers
.ends lo_buffer_stage
