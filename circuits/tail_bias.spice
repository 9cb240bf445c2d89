.subckt tail_bias iref vtail tail_rtn vdd vss

* MIRROR
* The replica switch holds the diode drain at the tail drains' own voltage, which keeps
* the 8 mA within 1% over corners where a plain diode moved it by 4%.
XMdiode replica iref tail_rtn vss sg13_lv_nmos w=17u l=2.5u ng=2 ad=3.23p as=5.78p pd=17.76u ps=35.36u  ; 100 uA to 8 mA, trimmed at tt for the narrower fingers
XMreplica iref vdd replica vss sg13_lv_nmos w=2.48u l=0.13u ng=2 ad=0.4712p as=0.8432p pd=3.24u ps=6.32u  ; unit switch density, so the diode drain tracks the tail drains

* FILTER
* About 28 pF of tail gates sit on vtail, so a 5 kohm series resistor alone puts the pole near 1 MHz.
XRfilter iref vtail vss rppd w=1u l=19u  ; 5 kohm at 260 ohm/sq plus heads
XCfilter vtail tail_rtn cap_cmim w=30u l=30u  ; 1.35 pF, keeps the pole if the array shrinks
.ends tail_bias
