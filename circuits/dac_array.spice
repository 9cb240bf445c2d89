* UNIT
* The tail length sets the matching and the overdrive; the switches stay at minimum length
* because their gate charge grows with L squared.
.subckt dac_cell32 g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct tail_rtn vss
XMtail drain vtail tail_rtn vss sg13_lv_nmos w=40u l=2.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u  ; 100 um2 for 0.26% at tt, and 80 mV less Vov than at 4 um, which the switches take as headroom
XMsip outp g_ip drain vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  ; half the gate charge of 12 um, with the tail drain 75 mV above Vdsat at ss_cold
XMsin outn g_in drain vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  ; as ip
XMsqp outp g_qp drain vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  ; as ip
XMsqn outn g_qn drain vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  ; as ip
XMsmid ct g_mid drain vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  ; as ip, so the drain stays put at each handover
.ends dac_cell32

* BINARY CELLS
* Tails keep the unit's length, so they track the units over corners. 16 and 8 LSB are two
* fingers and one finger of a unit tail. 4, 2 and 1 LSB are single narrow fingers, widened on the
* 5 nm grid until each gives its weight at tt, because the narrow-width effect leaves an exact
* fraction of a unit finger 11 to 22% short. Their switches are widened to hold the tail drain at
* the unit's voltage.
.subckt dac_cell16 g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct tail_rtn vss
XMtail drain vtail tail_rtn vss sg13_lv_nmos w=20u l=2.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u  ; two unit fingers
XMsip outp g_ip drain vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 16/32 of a unit switch
XMsin outn g_in drain vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 16/32 of a unit switch
XMsqp outp g_qp drain vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 16/32 of a unit switch
XMsqn outn g_qn drain vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 16/32 of a unit switch
XMsmid ct g_mid drain vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 16/32 of a unit switch
.ends dac_cell16

.subckt dac_cell8 g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct tail_rtn vss
XMtail drain vtail tail_rtn vss sg13_lv_nmos w=10u l=2.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; one unit finger
XMsip outp g_ip drain vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 8/32 of a unit switch
XMsin outn g_in drain vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 8/32 of a unit switch
XMsqp outp g_qp drain vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 8/32 of a unit switch
XMsqn outn g_qn drain vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 8/32 of a unit switch
XMsmid ct g_mid drain vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; 8/32 of a unit switch
.ends dac_cell8

.subckt dac_cell4 g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct tail_rtn vss
XMtail drain vtail tail_rtn vss sg13_lv_nmos w=5.53u l=2.5u ng=1 ad=1.8802p as=1.8802p pd=11.74u ps=11.74u  ; narrow-width correction, 3.55 LSB at 5 um at tt
XMsip outp g_ip drain vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u  ; 4/32 of a unit switch held the tail drain 29 mV below the unit's at tt
XMsin outn g_in drain vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u  ; as ip
XMsqp outp g_qp drain vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u  ; as ip
XMsqn outn g_qn drain vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u  ; as ip
XMsmid ct g_mid drain vss sg13_lv_nmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u  ; as ip
.ends dac_cell4

.subckt dac_cell2 g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct tail_rtn vss
XMtail drain vtail tail_rtn vss sg13_lv_nmos w=3.005u l=2.5u ng=1 ad=1.0217p as=1.0217p pd=6.69u ps=6.69u  ; narrow-width correction, 1.63 LSB at 2.5 um at tt
XMsip outp g_ip drain vss sg13_lv_nmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u  ; 2/32 of a unit switch held the tail drain 38 mV below the unit's at tt
XMsin outn g_in drain vss sg13_lv_nmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u  ; as ip
XMsqp outp g_qp drain vss sg13_lv_nmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u  ; as ip
XMsqn outn g_qn drain vss sg13_lv_nmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u  ; as ip
XMsmid ct g_mid drain vss sg13_lv_nmos w=0.52u l=0.13u ng=1 ad=0.1768p as=0.1768p pd=1.72u ps=1.72u  ; as ip
.ends dac_cell2

.subckt dac_cell1 g_ip g_qp g_in g_qn g_mid vtail drain outp outn ct tail_rtn vss
XMtail drain vtail tail_rtn vss sg13_lv_nmos w=1.59u l=2.5u ng=1 ad=0.5406p as=0.5406p pd=3.86u ps=3.86u  ; narrow-width correction, 0.78 LSB at 1.25 um at tt
XMsip outp g_ip drain vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; 1/32 would be 0.19 um, where the narrow-width Vth rise takes the tail headroom
XMsin outn g_in drain vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; as ip
XMsqp outp g_qp drain vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; as ip
XMsqn outn g_qn drain vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; as ip
XMsmid ct g_mid drain vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; as ip
.ends dac_cell1

* ARRAY
.subckt dac_array
+ g_ip0 g_qp0 g_in0 g_qn0 g_mid0 g_ip1 g_qp1 g_in1 g_qn1 g_mid1 g_ip2 g_qp2 g_in2 g_qn2 g_mid2 g_ip3 g_qp3 g_in3 g_qn3 g_mid3
+ g_ip4 g_qp4 g_in4 g_qn4 g_mid4 g_ip5 g_qp5 g_in5 g_qn5 g_mid5 g_ip6 g_qp6 g_in6 g_qn6 g_mid6 g_ip7 g_qp7 g_in7 g_qn7 g_mid7
+ g_ip8 g_qp8 g_in8 g_qn8 g_mid8 g_ip9 g_qp9 g_in9 g_qn9 g_mid9 g_ip10 g_qp10 g_in10 g_qn10 g_mid10 g_ip11 g_qp11 g_in11 g_qn11 g_mid11
+ g_ip12 g_qp12 g_in12 g_qn12 g_mid12 g_ip13 g_qp13 g_in13 g_qn13 g_mid13 g_ip14 g_qp14 g_in14 g_qn14 g_mid14 g_ip15 g_qp15 g_in15 g_qn15 g_mid15
+ g_ip16 g_qp16 g_in16 g_qn16 g_mid16 g_ip17 g_qp17 g_in17 g_qn17 g_mid17 g_ip18 g_qp18 g_in18 g_qn18 g_mid18 g_ip19 g_qp19 g_in19 g_qn19 g_mid19
+ g_ip20 g_qp20 g_in20 g_qn20 g_mid20 g_ip21 g_qp21 g_in21 g_qn21 g_mid21 g_ip22 g_qp22 g_in22 g_qn22 g_mid22 g_ip23 g_qp23 g_in23 g_qn23 g_mid23
+ g_ip24 g_qp24 g_in24 g_qn24 g_mid24 g_ip25 g_qp25 g_in25 g_qn25 g_mid25 g_ip26 g_qp26 g_in26 g_qn26 g_mid26 g_ip27 g_qp27 g_in27 g_qn27 g_mid27
+ g_ip28 g_qp28 g_in28 g_qn28 g_mid28 g_ip29 g_qp29 g_in29 g_qn29 g_mid29 g_ip30 g_qp30 g_in30 g_qn30 g_mid30 g_ip31 g_qp31 g_in31 g_qn31 g_mid31
+ g_ip32 g_qp32 g_in32 g_qn32 g_mid32 g_ip33 g_qp33 g_in33 g_qn33 g_mid33 g_ip34 g_qp34 g_in34 g_qn34 g_mid34 g_ip35 g_qp35 g_in35 g_qn35 g_mid35
+ vtail outp outn ct tail_rtn vss

* Each unit is its own instance, so every tail takes its own mismatch draw. The tail drains
* are nets of the array (drain0 is labelled in the layout), so a bench probes them by one name on
* the schematic and on the extracted array.
Xcell0 g_ip0 g_qp0 g_in0 g_qn0 g_mid0 vtail drain0 outp outn ct tail_rtn vss dac_cell32
Xcell1 g_ip1 g_qp1 g_in1 g_qn1 g_mid1 vtail drain1 outp outn ct tail_rtn vss dac_cell32
Xcell2 g_ip2 g_qp2 g_in2 g_qn2 g_mid2 vtail drain2 outp outn ct tail_rtn vss dac_cell32
Xcell3 g_ip3 g_qp3 g_in3 g_qn3 g_mid3 vtail drain3 outp outn ct tail_rtn vss dac_cell32
Xcell4 g_ip4 g_qp4 g_in4 g_qn4 g_mid4 vtail drain4 outp outn ct tail_rtn vss dac_cell32
Xcell5 g_ip5 g_qp5 g_in5 g_qn5 g_mid5 vtail drain5 outp outn ct tail_rtn vss dac_cell32
Xcell6 g_ip6 g_qp6 g_in6 g_qn6 g_mid6 vtail drain6 outp outn ct tail_rtn vss dac_cell32
Xcell7 g_ip7 g_qp7 g_in7 g_qn7 g_mid7 vtail drain7 outp outn ct tail_rtn vss dac_cell32
Xcell8 g_ip8 g_qp8 g_in8 g_qn8 g_mid8 vtail drain8 outp outn ct tail_rtn vss dac_cell32
Xcell9 g_ip9 g_qp9 g_in9 g_qn9 g_mid9 vtail drain9 outp outn ct tail_rtn vss dac_cell32
Xcell10 g_ip10 g_qp10 g_in10 g_qn10 g_mid10 vtail drain10 outp outn ct tail_rtn vss dac_cell32
Xcell11 g_ip11 g_qp11 g_in11 g_qn11 g_mid11 vtail drain11 outp outn ct tail_rtn vss dac_cell32
Xcell12 g_ip12 g_qp12 g_in12 g_qn12 g_mid12 vtail drain12 outp outn ct tail_rtn vss dac_cell32
Xcell13 g_ip13 g_qp13 g_in13 g_qn13 g_mid13 vtail drain13 outp outn ct tail_rtn vss dac_cell32
Xcell14 g_ip14 g_qp14 g_in14 g_qn14 g_mid14 vtail drain14 outp outn ct tail_rtn vss dac_cell32
Xcell15 g_ip15 g_qp15 g_in15 g_qn15 g_mid15 vtail drain15 outp outn ct tail_rtn vss dac_cell32
Xcell16 g_ip16 g_qp16 g_in16 g_qn16 g_mid16 vtail drain16 outp outn ct tail_rtn vss dac_cell32
Xcell17 g_ip17 g_qp17 g_in17 g_qn17 g_mid17 vtail drain17 outp outn ct tail_rtn vss dac_cell32
Xcell18 g_ip18 g_qp18 g_in18 g_qn18 g_mid18 vtail drain18 outp outn ct tail_rtn vss dac_cell32
Xcell19 g_ip19 g_qp19 g_in19 g_qn19 g_mid19 vtail drain19 outp outn ct tail_rtn vss dac_cell32
Xcell20 g_ip20 g_qp20 g_in20 g_qn20 g_mid20 vtail drain20 outp outn ct tail_rtn vss dac_cell32
Xcell21 g_ip21 g_qp21 g_in21 g_qn21 g_mid21 vtail drain21 outp outn ct tail_rtn vss dac_cell32
Xcell22 g_ip22 g_qp22 g_in22 g_qn22 g_mid22 vtail drain22 outp outn ct tail_rtn vss dac_cell32
Xcell23 g_ip23 g_qp23 g_in23 g_qn23 g_mid23 vtail drain23 outp outn ct tail_rtn vss dac_cell32
Xcell24 g_ip24 g_qp24 g_in24 g_qn24 g_mid24 vtail drain24 outp outn ct tail_rtn vss dac_cell32
Xcell25 g_ip25 g_qp25 g_in25 g_qn25 g_mid25 vtail drain25 outp outn ct tail_rtn vss dac_cell32
Xcell26 g_ip26 g_qp26 g_in26 g_qn26 g_mid26 vtail drain26 outp outn ct tail_rtn vss dac_cell32
Xcell27 g_ip27 g_qp27 g_in27 g_qn27 g_mid27 vtail drain27 outp outn ct tail_rtn vss dac_cell32
Xcell28 g_ip28 g_qp28 g_in28 g_qn28 g_mid28 vtail drain28 outp outn ct tail_rtn vss dac_cell32
Xcell29 g_ip29 g_qp29 g_in29 g_qn29 g_mid29 vtail drain29 outp outn ct tail_rtn vss dac_cell32
Xcell30 g_ip30 g_qp30 g_in30 g_qn30 g_mid30 vtail drain30 outp outn ct tail_rtn vss dac_cell32

Xcell31 g_ip31 g_qp31 g_in31 g_qn31 g_mid31 vtail drain31 outp outn ct tail_rtn vss dac_cell16
Xcell32 g_ip32 g_qp32 g_in32 g_qn32 g_mid32 vtail drain32 outp outn ct tail_rtn vss dac_cell8
Xcell33 g_ip33 g_qp33 g_in33 g_qn33 g_mid33 vtail drain33 outp outn ct tail_rtn vss dac_cell4
Xcell34 g_ip34 g_qp34 g_in34 g_qn34 g_mid34 vtail drain34 outp outn ct tail_rtn vss dac_cell2
Xcell35 g_ip35 g_qp35 g_in35 g_qn35 g_mid35 vtail drain35 outp outn ct tail_rtn vss dac_cell1
.ends dac_array
