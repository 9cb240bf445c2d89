* CLOCK
* Antiphase 2 GHz through 50 ohm. The pulse width is set at half swing, so the duty is exactly 50%.
* After t_stop the clock holds ck_p high, which the noise bench uses to stop inside ph0.
Vck_p ck_p_run 0 pulse(0 {vdd} {t_clock} 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Vck_n ck_n_run 0 pulse({vdd} 0 {t_clock} 30p 30p {0.5/(2*fc) - 30p} {1/(2*fc)})
Bck_p ck_p_src 0 V = time < {t_stop} ? V(ck_p_run) : {vdd}
Bck_n ck_n_src 0 V = time < {t_stop} ? V(ck_n_run) : 0
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50

* RESET AND LOAD
* load is low through reset and changes level at t_load1 and again at t_load2. Each change loads
* the pins once.
Vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset + 50p} {vdd})
Rreset reset_src reset_n 1k
Vload load_src 0 pwl(0 0 {t_load1} 0 {t_load1 + 50p} {vdd} {t_load2} {vdd} {t_load2 + 50p} 0)
Rload_pin load_src load 1k

