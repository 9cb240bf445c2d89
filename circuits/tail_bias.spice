.subckt tail_bias iref vtail tail_rtn vdd vss

* MIRROR
* The replica switch holds the diode drain at the tail drains' own voltage, which keeps
* the 8 mA within 1% over corners where a plain diode moved it by 4%.
XMdiode replica iref tail_rtn vss sg13_lv_nmos w=10.74u l=4u ng=2 ad=2.041p as=3.652p pd=11.5u ps=22.84u  ; 100 uA to 8 mA, trimmed at tt for the narrower fingers
XMreplica iref vdd replica vss sg13_lv_nmos w=4.96u l=0.13u ng=2 ad=0.9424p as=1.686p pd=5.72u ps=11.28u  ; unit switch density, so the diode drain tracks the tail drains

* FILTER
* About 28 pF of tail gates sit on vtail, so a 5 kohm series resistor alone puts the pole near 1 MHz.
XRfilter iref vtail vss rppd w=1u l=19u  ; 5 kohm at 260 ohm/sq plus heads
XCfilter vtail tail_rtn cap_cmim w=30u l=30u  ; 1.35 pF, keeps the pole if the array shrinks
.ends tail_bias
