.subckt mondra ck_p ck_n reset_n iref
+ sel_i0 sel_i1 sel_i2 sel_i3 sel_i4 sel_i5 sel_i6 sel_i7 sel_i8 sel_i9 sel_i10 sel_i11
+ sel_i12 sel_i13 sel_i14 sel_i15 sel_i16 sel_i17 sel_i18 sel_i19 sel_i20 sel_i21 sel_i22 sel_i23
+ sel_i24 sel_i25 sel_i26 sel_i27 sel_i28 sel_i29 sel_i30 sel_i31 sel_i32 sel_i33 sel_i34 sel_i35
+ sel_q0 sel_q1 sel_q2 sel_q3 sel_q4 sel_q5 sel_q6 sel_q7 sel_q8 sel_q9 sel_q10 sel_q11
+ sel_q12 sel_q13 sel_q14 sel_q15 sel_q16 sel_q17 sel_q18 sel_q19 sel_q20 sel_q21 sel_q22 sel_q23
+ sel_q24 sel_q25 sel_q26 sel_q27 sel_q28 sel_q29 sel_q30 sel_q31 sel_q32 sel_q33 sel_q34 sel_q35
+ sign_i sign_q load outp outn ct tail_rtn lo_tx0 lo_tx90 lo_tx180 lo_tx270 clk_fs vdd vss

* LO PATH
Xdivider ck_p ck_n reset_n ph0 ph90 ph180 ph270 vdd vss lo_divider
Xbuffer ph0 ph90 ph180 ph270 lo_tx0 lo_tx90 lo_tx180 lo_tx270 vdd vss lo_buffer
Xdriver lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n sign_i sign_q load lo_ip lo_qp lo_in lo_qn lo_ib
+ lo_qb strobe_i strobe_q vdd vss lo_driver

* SAMPLE CLOCK
Xsample_clock lo_tx0 lo_tx90 lo_tx180 lo_tx270 reset_n clk_fs vdd vss sample_clock

* LINE WIRES
* Each line runs along the 15 cell drivers above the drawn array and the 21 below it, 289 um
* each, and round its end, about 700 um at 0.15 fF/um.
Cwire_lo_ip lo_ip vss 105f
Cwire_lo_qp lo_qp vss 105f
Cwire_lo_in lo_in vss 105f
Cwire_lo_qn lo_qn vss 105f
Cwire_lo_ib lo_ib vss 105f
Cwire_lo_qb lo_qb vss 105f
Cwire_strobe_i strobe_i vss 105f
Cwire_strobe_q strobe_q vss 105f

* CELL DRIVERS
* Cells 0 to 30 are the units in the order in which the code turns them on, 31 to 35 the binary cells.
Xcd0 sel_i0 sel_q0 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip0 g_qp0 g_in0 g_qn0 g_mid0 vdd vss cell_driver
Xcd1 sel_i1 sel_q1 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip1 g_qp1 g_in1 g_qn1 g_mid1 vdd vss cell_driver
Xcd2 sel_i2 sel_q2 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip2 g_qp2 g_in2 g_qn2 g_mid2 vdd vss cell_driver
Xcd3 sel_i3 sel_q3 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip3 g_qp3 g_in3 g_qn3 g_mid3 vdd vss cell_driver
Xcd4 sel_i4 sel_q4 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip4 g_qp4 g_in4 g_qn4 g_mid4 vdd vss cell_driver
Xcd5 sel_i5 sel_q5 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip5 g_qp5 g_in5 g_qn5 g_mid5 vdd vss cell_driver
Xcd6 sel_i6 sel_q6 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip6 g_qp6 g_in6 g_qn6 g_mid6 vdd vss cell_driver
Xcd7 sel_i7 sel_q7 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip7 g_qp7 g_in7 g_qn7 g_mid7 vdd vss cell_driver
Xcd8 sel_i8 sel_q8 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip8 g_qp8 g_in8 g_qn8 g_mid8 vdd vss cell_driver
Xcd9 sel_i9 sel_q9 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip9 g_qp9 g_in9 g_qn9 g_mid9 vdd vss cell_driver
Xcd10 sel_i10 sel_q10 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip10 g_qp10 g_in10 g_qn10 g_mid10 vdd vss cell_driver
Xcd11 sel_i11 sel_q11 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip11 g_qp11 g_in11 g_qn11 g_mid11 vdd vss cell_driver
Xcd12 sel_i12 sel_q12 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip12 g_qp12 g_in12 g_qn12 g_mid12 vdd vss cell_driver
Xcd13 sel_i13 sel_q13 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip13 g_qp13 g_in13 g_qn13 g_mid13 vdd vss cell_driver
Xcd14 sel_i14 sel_q14 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip14 g_qp14 g_in14 g_qn14 g_mid14 vdd vss cell_driver
Xcd15 sel_i15 sel_q15 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip15 g_qp15 g_in15 g_qn15 g_mid15 vdd vss cell_driver
Xcd16 sel_i16 sel_q16 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip16 g_qp16 g_in16 g_qn16 g_mid16 vdd vss cell_driver
Xcd17 sel_i17 sel_q17 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip17 g_qp17 g_in17 g_qn17 g_mid17 vdd vss cell_driver
Xcd18 sel_i18 sel_q18 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip18 g_qp18 g_in18 g_qn18 g_mid18 vdd vss cell_driver
Xcd19 sel_i19 sel_q19 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip19 g_qp19 g_in19 g_qn19 g_mid19 vdd vss cell_driver
Xcd20 sel_i20 sel_q20 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip20 g_qp20 g_in20 g_qn20 g_mid20 vdd vss cell_driver
Xcd21 sel_i21 sel_q21 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip21 g_qp21 g_in21 g_qn21 g_mid21 vdd vss cell_driver
Xcd22 sel_i22 sel_q22 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip22 g_qp22 g_in22 g_qn22 g_mid22 vdd vss cell_driver
Xcd23 sel_i23 sel_q23 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip23 g_qp23 g_in23 g_qn23 g_mid23 vdd vss cell_driver
Xcd24 sel_i24 sel_q24 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip24 g_qp24 g_in24 g_qn24 g_mid24 vdd vss cell_driver
Xcd25 sel_i25 sel_q25 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip25 g_qp25 g_in25 g_qn25 g_mid25 vdd vss cell_driver
Xcd26 sel_i26 sel_q26 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip26 g_qp26 g_in26 g_qn26 g_mid26 vdd vss cell_driver
Xcd27 sel_i27 sel_q27 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip27 g_qp27 g_in27 g_qn27 g_mid27 vdd vss cell_driver
Xcd28 sel_i28 sel_q28 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip28 g_qp28 g_in28 g_qn28 g_mid28 vdd vss cell_driver
Xcd29 sel_i29 sel_q29 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip29 g_qp29 g_in29 g_qn29 g_mid29 vdd vss cell_driver
Xcd30 sel_i30 sel_q30 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip30 g_qp30 g_in30 g_qn30 g_mid30 vdd vss cell_driver
Xcd31 sel_i31 sel_q31 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip31 g_qp31 g_in31 g_qn31 g_mid31 vdd vss cell_driver
Xcd32 sel_i32 sel_q32 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip32 g_qp32 g_in32 g_qn32 g_mid32 vdd vss cell_driver
Xcd33 sel_i33 sel_q33 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip33 g_qp33 g_in33 g_qn33 g_mid33 vdd vss cell_driver
Xcd34 sel_i34 sel_q34 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip34 g_qp34 g_in34 g_qn34 g_mid34 vdd vss cell_driver
Xcd35 sel_i35 sel_q35 strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip35 g_qp35 g_in35 g_qn35 g_mid35 vdd vss cell_driver

* ARRAY AND BIAS
Xarray
+ g_ip0 g_qp0 g_in0 g_qn0 g_mid0 g_ip1 g_qp1 g_in1 g_qn1 g_mid1 g_ip2 g_qp2 g_in2 g_qn2 g_mid2 g_ip3 g_qp3 g_in3 g_qn3 g_mid3
+ g_ip4 g_qp4 g_in4 g_qn4 g_mid4 g_ip5 g_qp5 g_in5 g_qn5 g_mid5 g_ip6 g_qp6 g_in6 g_qn6 g_mid6 g_ip7 g_qp7 g_in7 g_qn7 g_mid7
+ g_ip8 g_qp8 g_in8 g_qn8 g_mid8 g_ip9 g_qp9 g_in9 g_qn9 g_mid9 g_ip10 g_qp10 g_in10 g_qn10 g_mid10 g_ip11 g_qp11 g_in11 g_qn11 g_mid11
+ g_ip12 g_qp12 g_in12 g_qn12 g_mid12 g_ip13 g_qp13 g_in13 g_qn13 g_mid13 g_ip14 g_qp14 g_in14 g_qn14 g_mid14 g_ip15 g_qp15 g_in15 g_qn15 g_mid15
+ g_ip16 g_qp16 g_in16 g_qn16 g_mid16 g_ip17 g_qp17 g_in17 g_qn17 g_mid17 g_ip18 g_qp18 g_in18 g_qn18 g_mid18 g_ip19 g_qp19 g_in19 g_qn19 g_mid19
+ g_ip20 g_qp20 g_in20 g_qn20 g_mid20 g_ip21 g_qp21 g_in21 g_qn21 g_mid21 g_ip22 g_qp22 g_in22 g_qn22 g_mid22 g_ip23 g_qp23 g_in23 g_qn23 g_mid23
+ g_ip24 g_qp24 g_in24 g_qn24 g_mid24 g_ip25 g_qp25 g_in25 g_qn25 g_mid25 g_ip26 g_qp26 g_in26 g_qn26 g_mid26 g_ip27 g_qp27 g_in27 g_qn27 g_mid27
+ g_ip28 g_qp28 g_in28 g_qn28 g_mid28 g_ip29 g_qp29 g_in29 g_qn29 g_mid29 g_ip30 g_qp30 g_in30 g_qn30 g_mid30 g_ip31 g_qp31 g_in31 g_qn31 g_mid31
+ g_ip32 g_qp32 g_in32 g_qn32 g_mid32 g_ip33 g_qp33 g_in33 g_qn33 g_mid33 g_ip34 g_qp34 g_in34 g_qn34 g_mid34 g_ip35 g_qp35 g_in35 g_qn35 g_mid35
+ vtail outp outn ct tail_rtn vss dac_array
Xbias iref vtail tail_rtn vdd vss tail_bias
.ends mondra
