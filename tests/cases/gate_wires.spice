* gate wires of cell 0, with a neighbour's wires and a switch
.subckt dac_array g_ip0 g_qp0 g_in0 g_qn0 g_mid0 g_ip1 g_mid1 outp vss
X0 outp g_ip0 drain0 vss sg13_lv_nmos w=3u l=0.13u pre_layout=0
C0 g_ip0 vss 4.0e-15
C1 g_in0 vss 4.2e-15
C2 g_qn0 vss 4.4e-15
C3 g_qp0 vss 4.6e-15
C4 g_mid0 vss 5.0e-15
C5 g_ip0 g_mid0 10a
C6 g_in0 g_mid0 0.02f
C7 g_qn0 g_mid0 3e-17
C8 g_qp0 g_mid0 4.0e-17
C9 g_ip0 g_in0 0.5f
C10 g_mid0 g_ip0 5e-18
C11 g_ip0 g_ip1 2e-16
C12 g_mid1 g_mid0 1e-16
C13 g_ip0 g_mid1 6e-17
.ends
