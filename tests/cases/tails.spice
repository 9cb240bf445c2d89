* tails of the 36 cells, in both orientations, among switches and dummies
.subckt dac_array g_ip0 g_mid0 vtail outp ct tail_rtn vss
X0 drain0 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X1 tail_rtn vtail drain0 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X2 outp g_ip0 drain0 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=3u l=0.13u pre_layout=0
X3 ct g_mid0 drain0 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=3u l=0.13u pre_layout=0
X4 tail_rtn tail_rtn tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X5 drain1 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X6 tail_rtn vtail drain1 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
M7 drain2 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=2e-05 l=2.5e-6 pre_layout=0
X8 tail_rtn vtail drain2 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X9 drain3 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X10 tail_rtn vtail drain3 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X11 drain4 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X12 tail_rtn vtail drain4 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X13 drain5 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X14 tail_rtn vtail drain5 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X15 drain6 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X16 tail_rtn vtail drain6 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X17 drain7 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X18 tail_rtn vtail drain7 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X19 drain8 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X20 tail_rtn vtail drain8 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X21 drain9 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X22 tail_rtn vtail drain9 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X23 drain10 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X24 tail_rtn vtail drain10 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X25 drain11 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X26 tail_rtn vtail drain11 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X27 drain12 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X28 tail_rtn vtail drain12 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X29 drain13 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X30 tail_rtn vtail drain13 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X31 drain14 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X32 tail_rtn vtail drain14 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X33 drain15 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X34 tail_rtn vtail drain15 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X35 drain16 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X36 tail_rtn vtail drain16 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X37 drain17 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X38 tail_rtn vtail drain17 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X39 drain18 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X40 tail_rtn vtail drain18 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X41 drain19 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X42 tail_rtn vtail drain19 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X43 drain20 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X44 tail_rtn vtail drain20 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X45 drain21 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X46 tail_rtn vtail drain21 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X47 drain22 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X48 tail_rtn vtail drain22 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X49 drain23 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X50 tail_rtn vtail drain23 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X51 drain24 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X52 tail_rtn vtail drain24 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X53 drain25 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X54 tail_rtn vtail drain25 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X55 drain26 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X56 tail_rtn vtail drain26 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X57 drain27 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X58 tail_rtn vtail drain27 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X59 drain28 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X60 tail_rtn vtail drain28 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X61 drain29 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X62 tail_rtn vtail drain29 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X63 drain30 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X64 tail_rtn vtail drain30 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=2.5u pre_layout=0
X65 drain31 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X66 tail_rtn vtail drain31 vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X67 drain32 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2.5u pre_layout=0
X68 drain33 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=5u l=2.5u pre_layout=0
X69 drain34 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=2.5u l=2.5u pre_layout=0
X70 drain35 vtail tail_rtn vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=1.25u l=2.5u pre_layout=0
Cw0 ct drain0 6.5526e-16
.ends
