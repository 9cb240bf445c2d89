* SUPPLIES
* Bench nodes never share a name with a .param: ngspice can replace such a node by the
* parameter's value in a long subcircuit call, which leaves that pin floating.
Vsupply vdd_pin 0 {vdd}
Vcentre vct_pin 0 {vct}
Vtransmit vtx_pin 0 {vdd}

* REFERENCE
Iref vdd_pin iref 100u
Rref vdd_pin iref 1meg

* TAIL RETURN
* 500 pH with a Q of 5 at 2 GHz.
Lreturn tail_rtn return_mid 500p
Rreturn return_mid 0 1.26

* SECONDARY
* Two 5 nH halves in series aiding, k = 0.8, so 18 nH differential. Q of 15 at the carrier.
* The tuning capacitor takes the core's typical differential output capacitance into account: 286 fF
* on the extracted array (rout bench at tt).
.param cout_typ=286f
Vprobe_p outp outp_fe 0
Vprobe_n outn outn_fe 0
Lsec_p outp_fe sec_p 5n
Rsec_p sec_p ct {6.283185307*fc*5e-9/15}
Lsec_n ct sec_n 5n
Rsec_n sec_n outn_fe {6.283185307*fc*5e-9/15}
Ksec Lsec_p Lsec_n 0.8
Ctune outp_fe outn_fe {1/((6.283185307*fc)*(6.283185307*fc)*18e-9) - cout_typ}
Vct_feed vct_pin ct 0

* RECEIVER LOAD
* A behavioural load, so the rout bench can step it from r_load to r_load + r_step at t_step.
* It is noiseless, so the noise bench sees the core alone.
Brx outp_fe outn_fe I = V(outp_fe, outn_fe) / ({r_load} + {r_step} * min(max((time - {t_step}) / 50p, 0), 1))

* LEAKAGE TONE
* Locked to the clock: tone_phase is its phase in degrees at t = 0, where the first ck_p edge starts.
Itone outn_fe outp_fe sin(0 {tone_amp} {fc} 0 0 {tone_phase})

* TRANSMIT BRANCH
* Copy of the DAC's last LO stage on its own supply, loaded like the transmit array.
Xtx0 lo_tx0 tx0 vtx_pin 0 lo_last
Xtx90 lo_tx90 tx90 vtx_pin 0 lo_last
Xtx180 lo_tx180 tx180 vtx_pin 0 lo_last
Xtx270 lo_tx270 tx270 vtx_pin 0 lo_last
Ctx0 tx0 0 300f
Ctx90 tx90 0 300f
Ctx180 tx180 0 300f
Ctx270 tx270 0 300f
