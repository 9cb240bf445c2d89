.subckt lo_buffer ph0 ph90 ph180 ph270 lo0 lo90 lo180 lo270 vdd vss
Xphase0 ph0 lo0 vdd vss lo_buffer_stage
Xphase90 ph90 lo90 vdd vss lo_buffer_stage
Xphase180 ph180 lo180 vdd vss lo_buffer_stage
Xphase270 ph270 lo270 vdd vss lo_buffer_stage
.ends lo_buffer

* SHARED STAGE
* The output node is the split point: the DAC's and the transmitter's last buffers both hang on it.
.subckt lo_buffer_stage a y vdd vss
XMp1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 10 fF on the divider gate
XMn1 mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 2:1 for equal edges
XMp2 y mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  ; fanout 4, drives 60 fF
XMn2 y mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; 2:1 for equal edges
Cmid mid vss 2f  ; wire estimate
Cout y vss 20f  ; wire estimate, 100 um to both last buffers
.ends lo_buffer_stage
