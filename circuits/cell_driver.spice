.subckt cell_driver bit_i bit_q strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip g_qp g_in g_qn g_mid vdd vss

* I LATCH
* The keeper is weak so that bit_i, through the bench's 1 kohm and the pass gate, can overwrite it.
XMstrobe_in strobe_ib strobe_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; drives one pass gate
XMstrobe_ip strobe_ib strobe_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 2:1 for equal edges
XMpass_in data_i strobe_i bit_i vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; settles data_i well inside the strobe
XMpass_ip data_i strobe_ib bit_i vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; passes the high level
XMstore_in data_ib data_i vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; drives the mid gate data inputs
XMstore_ip data_ib data_i vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; drives the mid gate data inputs
XMkeep_in data_i data_ib vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak, loses to the pass gate
XMkeep_ip data_i data_ib vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; weak, loses to the pass gate

* Q LATCH
XMstrobe_qn strobe_qb strobe_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; drives one pass gate
XMstrobe_qp strobe_qb strobe_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; 2:1 for equal edges
XMpass_qn data_q strobe_q bit_q vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; same as I latch
XMpass_qp data_q strobe_qb bit_q vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; same as I latch
XMstore_qn data_qb data_q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; same as I latch
XMstore_qp data_qb data_q vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; same as I latch
XMkeep_qn data_q data_qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; same as I latch
XMkeep_qp data_q data_qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; same as I latch

* PHASE PATHS
* Each path is a NAND2 with the line next to the output, then an inverter skewed towards the rising edge.
XMnand_ipn1 nand_ip lo_ip stack_ip vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; line load near 4 fF
XMnand_ipn2 stack_ip data_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; static, wide to speed up the stack
XMnand_ipp1 nand_ip lo_ip vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; sets the falling gate delay
XMnand_ipp2 nand_ip data_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; holds only an idle path high
XMdrive_ipp g_ip nand_ip vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2 ad=1.102p as=1.972p pd=6.56u ps=12.96u  ; fast rise into 20 fF of switch gate
XMdrive_ipn g_ip nand_ip vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u  ; weaker, fall trails the rise

XMnand_inn1 nand_in lo_in stack_in vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; as lo_ip
XMnand_inn2 stack_in data_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as lo_ip
XMnand_inp1 nand_in lo_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; as lo_ip
XMnand_inp2 nand_in data_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as lo_ip
XMdrive_inp g_in nand_in vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2 ad=1.102p as=1.972p pd=6.56u ps=12.96u  ; as lo_ip
XMdrive_inn g_in nand_in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u  ; as lo_ip

XMnand_qpn1 nand_qp lo_qp stack_qp vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; as lo_ip
XMnand_qpn2 stack_qp data_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as lo_ip
XMnand_qpp1 nand_qp lo_qp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; as lo_ip
XMnand_qpp2 nand_qp data_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as lo_ip
XMdrive_qpp g_qp nand_qp vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2 ad=1.102p as=1.972p pd=6.56u ps=12.96u  ; as lo_ip
XMdrive_qpn g_qp nand_qp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u  ; as lo_ip

XMnand_qnn1 nand_qn lo_qn stack_qn vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; as lo_ip
XMnand_qnn2 stack_qn data_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; as lo_ip
XMnand_qnp1 nand_qn lo_qn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; as lo_ip
XMnand_qnp2 nand_qn data_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as lo_ip
XMdrive_qnp g_qn nand_qn vdd vdd sg13_lv_pmos w=5.8u l=0.13u ng=2 ad=1.102p as=1.972p pd=6.56u ps=12.96u  ; as lo_ip
XMdrive_qnn g_qn nand_qn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.228p as=0.408p pd=1.96u ps=3.76u  ; as lo_ip

* MID PATH
* mid_b = NOT((data_ib OR lo_ib) AND (data_qb OR lo_qb)), so g_mid has the same depth as the phase gates.
* The I pair sits next to mid_b, so a Q-only cell sees a slightly slower falling mid_b than an I-only cell.
XMmid_n1 mid_b lo_ib stack_mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; line load near 4 fF
XMmid_n2 mid_b data_ib stack_mid vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; matches the Q-only stack
XMmid_n3 stack_mid lo_qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; line load near 4 fF
XMmid_n4 stack_mid data_qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; static, wide to speed up the stack
XMmid_p1 mid_b lo_ib stack_mid_i vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; line load near 4 fF
XMmid_p2 stack_mid_i data_ib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; static, 2.5 times the line device
XMmid_p3 mid_b lo_qb stack_mid_q vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; line load near 4 fF
XMmid_p4 stack_mid_q data_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; static, 2.5 times the line device
XMdrive_midp g_mid mid_b vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u  ; rise leads the phase fall
XMdrive_midn g_mid mid_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u  ; fall trails the phase rise, but must reach ground inside a slot at ss_cold

* WIRE
Cg_ip g_ip vss 4f  ; 20 um to the switch gate
Cg_qp g_qp vss 4f  ; 20 um to the switch gate
Cg_in g_in vss 4f  ; 20 um to the switch gate
Cg_qn g_qn vss 4f  ; 20 um to the switch gate
Cg_mid g_mid vss 4f  ; 20 um to the switch gate
Cdata_i data_i vss 1f  ; 5 um to both NAND gates
Cdata_q data_q vss 1f  ; 5 um to both NAND gates
.ends cell_driver
