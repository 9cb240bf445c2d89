.subckt cell_driver bit_i bit_q strobe_i strobe_q lo_ip lo_qp lo_in lo_qn lo_ib lo_qb g_ip g_qp g_in g_qn g_mid vdd vss

* I LATCH
* Both rails are written at once from bit_i and its local complement, so data_ib, which the MID
* pull-up needs, settles with data_i and not one inverter later. At ss_cold it settles about
* 90 ps after strobe_i rises, well before the ph180 slot.
XMbit_in bit_ib bit_i vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; drives the complement through its own pass gate
XMbit_ip bit_ib bit_i vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 2:1 for equal edges
XMstrobe_in strobe_ib strobe_i vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  ; fast enough that both rails settle inside the strobe at ss_cold
XMstrobe_ip strobe_ib strobe_i vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; 2:1 for equal edges
XMpass_in data_i strobe_i bit_i vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; passes the low level
XMpass_ip data_i strobe_ib bit_i vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; passes the high level
XMpass_ibn data_ib strobe_i bit_ib vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; as the true rail
XMpass_ibp data_ib strobe_ib bit_ib vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; as the true rail
XMstore_in data_ib data_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; weak, the pass gates write both rails
XMstore_ip data_ib data_i vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; weak, the pass gates write both rails
XMkeep_in data_i data_ib vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; holds the static rail
XMkeep_ip data_i data_ib vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; holds the static rail

* Q LATCH
XMbit_qn bit_qb bit_q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; same as I latch
XMbit_qp bit_qb bit_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; same as I latch
XMstrobe_qn strobe_qb strobe_q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  ; same as I latch
XMstrobe_qp strobe_qb strobe_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; same as I latch
XMpass_qn data_q strobe_q bit_q vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; same as I latch
XMpass_qp data_q strobe_qb bit_q vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; same as I latch
XMpass_qbn data_qb strobe_q bit_qb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; same as I latch
XMpass_qbp data_qb strobe_qb bit_qb vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; same as I latch
XMstore_qn data_qb data_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; same as I latch
XMstore_qp data_qb data_q vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; same as I latch
XMkeep_qn data_q data_qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; same as I latch
XMkeep_qp data_q data_qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; same as I latch

* PHASE PATHS
* Each path is a NAND2 with the line next to the output, then an inverter skewed towards the rising edge.
XMnand_ipn1 nand_ip lo_ip stack_ip vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; line load near 4 fF
XMnand_ipn2 stack_ip data_i vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; static, wide to speed up the stack
XMnand_ipp1 nand_ip lo_ip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; sets the falling gate delay
XMnand_ipp2 nand_ip data_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; holds only an idle path high
XMdrive_ipp g_ip nand_ip vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  ; fast rise into 10 fF of switch gate and 8 fF of wire
XMdrive_ipn g_ip nand_ip vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 ad=0.209p as=0.374p pd=1.86u ps=3.56u  ; weaker, fall trails the rise

XMnand_inn1 nand_in lo_in stack_in vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; as lo_ip
XMnand_inn2 stack_in data_i vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; as lo_ip
XMnand_inp1 nand_in lo_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as lo_ip
XMnand_inp2 nand_in data_i vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as lo_ip
XMdrive_inp g_in nand_in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  ; as lo_ip
XMdrive_inn g_in nand_in vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 ad=0.209p as=0.374p pd=1.86u ps=3.56u  ; as lo_ip

XMnand_qpn1 nand_qp lo_qp stack_qp vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; as lo_ip
XMnand_qpn2 stack_qp data_q vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; as lo_ip
XMnand_qpp1 nand_qp lo_qp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as lo_ip
XMnand_qpp2 nand_qp data_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as lo_ip
XMdrive_qpp g_qp nand_qp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  ; as lo_ip
XMdrive_qpn g_qp nand_qp vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 ad=0.209p as=0.374p pd=1.86u ps=3.56u  ; as lo_ip

XMnand_qnn1 nand_qn lo_qn stack_qn vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  ; as lo_ip
XMnand_qnn2 stack_qn data_q vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  ; as lo_ip
XMnand_qnp1 nand_qn lo_qn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; as lo_ip
XMnand_qnp2 nand_qn data_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; as lo_ip
XMdrive_qnp g_qn nand_qn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  ; as lo_ip
XMdrive_qnn g_qn nand_qn vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 ad=0.209p as=0.374p pd=1.86u ps=3.56u  ; as lo_ip

* MID PATH
* mid_b = NOT((data_ib OR lo_ib) AND (data_qb OR lo_qb)), so g_mid has the same depth as the phase gates.
* The pull-down is two separate pairs, each with its line device at mid_b, in place of an OAI22
* stack. It is the complement of the pull-up while exactly one of lo_ib and lo_qb is high, which
* the lines hold outside their edges. The idle pair of a one-bit cell hangs on mid_b through its
* line device, so its inner node is held at vdd while that pair is disabled, and mid_b never
* charges it. I-only and Q-only cells then release MID at the same time, and the first slot
* after a load is as fast as the next.
XMmid_n1 mid_b lo_ib pull_mid_i vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; line load near 5 fF
XMmid_n2 pull_mid_i data_qb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; static, sets the g_mid rise with the line device
XMmid_n3 mid_b lo_qb pull_mid_q vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; line load near 5 fF
XMmid_n4 pull_mid_q data_ib vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u  ; static, sets the g_mid rise with the line device
XMpre_i pull_mid_i data_qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds the disabled pair at vdd
XMpre_q pull_mid_q data_ib vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; holds the disabled pair at vdd
XMmid_p1 mid_b lo_ib stack_mid_i vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; line load near 5 fF, sets the trailing g_mid fall
XMmid_p2 stack_mid_i data_ib vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; static, four times the line device, so the pair is nearly one device
XMmid_p3 mid_b lo_qb stack_mid_q vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; line load near 5 fF, sets the trailing g_mid fall
XMmid_p4 stack_mid_q data_qb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  ; static, four times the line device, so the pair is nearly one device
XMdrive_midp g_mid mid_b vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u  ; rise leads the phase fall by about 40 ps at tt
XMdrive_midn g_mid mid_b vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u  ; fall trails the phase rise by about 40 ps at tt, 60 ps at ss_cold

* WIRE
Cg_ip g_ip vss 3f  ; about 20 um to the array edge; the wire inside the array is extracted
Cg_qp g_qp vss 3f  ; about 20 um to the array edge; the wire inside the array is extracted
Cg_in g_in vss 3f  ; about 20 um to the array edge; the wire inside the array is extracted
Cg_qn g_qn vss 3f  ; about 20 um to the array edge; the wire inside the array is extracted
Cg_mid g_mid vss 3f  ; about 20 um to the array edge; the wire inside the array is extracted
Cdata_i data_i vss 1f  ; 5 um to both NAND gates
Cdata_q data_q vss 1f  ; 5 um to both NAND gates
.ends cell_driver
