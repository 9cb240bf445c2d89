lo_divider block testbench
.include circuits/lo_divider.spice

.param tclock=300p
.param trelease=100p
.param tlate=200p
.csparam vdd={vdd}
.csparam trelease={trelease}
.csparam tlate={tlate}
.csparam tclock={tclock}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vsupply_late vdd_late 0 {vdd}

* CLOCK
* A 220 ps flat top plus one 30 ps edge gives 250 ps high at half swing.
Vck_p ck_p_source 0 pulse(0 {vdd} {tclock} 30p 30p 220p 500p)
Vck_n ck_n_source 0 pulse({vdd} 0 {tclock} 30p 30p 220p 500p)
Rck_p ck_p_source ck_p 50
Rck_n ck_n_source ck_n 50
Rck_p_late ck_p_source ck_p_late 50
Rck_n_late ck_n_source ck_n_late 50

* RESET
* Both releases come while ck_p is still static low, 100 ps apart.
Vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
Rreset reset_source reset_n 1k
Vreset_late reset_late_source 0 pwl(0 0 {tlate} 0 {tlate+50p} {vdd})
Rreset_late reset_late_source reset_n_late 1k

* DEVICES UNDER TEST
Xdut ck_p ck_n reset_n ph0 ph90 ph180 ph270 vdd 0 lo_divider
Xdut_late ck_p_late ck_n_late reset_n_late ph0_late ph90_late ph180_late ph270_late vdd_late 0 lo_divider

* LO BUFFER LOADS
Cgate_ph0 ph0 0 10f
Cwire_ph0 ph0 0 10f
Cgate_ph90 ph90 0 10f
Cwire_ph90 ph90 0 10f
Cgate_ph180 ph180 0 10f
Cwire_ph180 ph180 0 10f
Cgate_ph270 ph270 0 10f
Cwire_ph270 ph270 0 10f
Cgate_ph0_late ph0_late 0 10f
Cwire_ph0_late ph0_late 0 10f
Cgate_ph90_late ph90_late 0 10f
Cwire_ph90_late ph90_late 0 10f
Cgate_ph180_late ph180_late 0 10f
Cwire_ph180_late ph180_late 0 10f
Cgate_ph270_late ph270_late 0 10f
Cwire_ph270_late ph270_late 0 10f

.control
set num_threads=1
save v(ck_p) v(ck_n) v(reset_n) v(ph0) v(ph90) v(ph180) v(ph270) vsupply#branch
save v(ph0_late) v(ph90_late) v(ph180_late) v(ph270_late)
tran 1p 4n 0 2p

let half = vdd/2
let low = 0.2*vdd
let high = 0.8*vdd
foreach name t0 t90 t180 t270 t0_next w0 w90 w180 w270 r0 r90 r180 r270 f0 f90 f180 f270 first0 first90 first180 first270 late0 late90 late180 late270 t0_late
  let $name = -1
end
let idd = 1

* STEADY STATE
meas tran t0 when v(ph0)=$&half rise=1 td=2.4n
let start = t0 - 100p
meas tran t90 when v(ph90)=$&half rise=1 td=$&start
meas tran t180 when v(ph180)=$&half rise=1 td=$&start
meas tran t270 when v(ph270)=$&half rise=1 td=$&start
meas tran t0_next when v(ph0)=$&half rise=2 td=$&start
meas tran t0_late when v(ph0_late)=$&half rise=1 td=$&start
meas tran w0 trig v(ph0) val=$&half rise=1 td=$&start targ v(ph0) val=$&half fall=1 td=$&t0
meas tran w90 trig v(ph90) val=$&half rise=1 td=$&start targ v(ph90) val=$&half fall=1 td=$&t90
meas tran w180 trig v(ph180) val=$&half rise=1 td=$&start targ v(ph180) val=$&half fall=1 td=$&t180
meas tran w270 trig v(ph270) val=$&half rise=1 td=$&start targ v(ph270) val=$&half fall=1 td=$&t270
meas tran r0 trig v(ph0) val=$&low rise=1 td=$&start targ v(ph0) val=$&high rise=1 td=$&start
meas tran r90 trig v(ph90) val=$&low rise=1 td=$&start targ v(ph90) val=$&high rise=1 td=$&start
meas tran r180 trig v(ph180) val=$&low rise=1 td=$&start targ v(ph180) val=$&high rise=1 td=$&start
meas tran r270 trig v(ph270) val=$&low rise=1 td=$&start targ v(ph270) val=$&high rise=1 td=$&start
meas tran f0 trig v(ph0) val=$&high fall=1 td=$&t0 targ v(ph0) val=$&low fall=1 td=$&t0
meas tran f90 trig v(ph90) val=$&high fall=1 td=$&t90 targ v(ph90) val=$&low fall=1 td=$&t90
meas tran f180 trig v(ph180) val=$&high fall=1 td=$&t180 targ v(ph180) val=$&low fall=1 td=$&t180
meas tran f270 trig v(ph270) val=$&high fall=1 td=$&t270 targ v(ph270) val=$&low fall=1 td=$&t270
meas tran idd avg vsupply#branch from=2n to=4n

* FIRST PULSE AFTER RESET
let after = trelease + 25p
let after_late = tlate + 25p
meas tran first0 when v(ph0)=$&half rise=1 td=$&after
meas tran first90 when v(ph90)=$&half rise=1 td=$&after
meas tran first180 when v(ph180)=$&half rise=1 td=$&after
meas tran first270 when v(ph270)=$&half rise=1 td=$&after
meas tran late0 when v(ph0_late)=$&half rise=1 td=$&after_late
meas tran late90 when v(ph90_late)=$&half rise=1 td=$&after_late
meas tran late180 when v(ph180_late)=$&half rise=1 td=$&after_late
meas tran late270 when v(ph270_late)=$&half rise=1 td=$&after_late

* RESULTS
let meas_ok = 1
foreach name t0 t90 t180 t270 t0_next w0 w90 w180 w270 r0 r90 r180 r270 f0 f90 f180 f270 first0 first90 first180 first270 late0 late90 late180 late270 t0_late
  let check = $name
  if check lt 0
    echo "failed measure $name"
    let meas_ok = 0
  end
end
if idd gt 0
  echo "failed measure idd"
  let meas_ok = 0
end

* The first ck_p rise after either release crosses half swing at tclock + 15 ps.
let first_edge = tclock + 15p
let first_is_ph0 = (first0 gt first_edge) and (first0 lt first_edge + 400p) and (first0 lt first90) and (first0 lt first180) and (first0 lt first270)
let first_is_ph0_late = (late0 gt first_edge) and (late0 lt first_edge + 400p) and (late0 lt late90) and (late0 lt late180) and (late0 lt late270)
let late_shift_ps = (t0_late - t0)*1e12
let same_phases = (abs(late_shift_ps) lt 1) and (abs(late0 - first0) lt 1p)

let width_ph0_ps = w0*1e12
let width_ph90_ps = w90*1e12
let width_ph180_ps = w180*1e12
let width_ph270_ps = w270*1e12
let space_0_90_ps = (t90 - t0)*1e12
let space_90_180_ps = (t180 - t90)*1e12
let space_180_270_ps = (t270 - t180)*1e12
let space_270_0_ps = (t0_next - t270)*1e12
let rise_ph0_ps = r0*1e12
let fall_ph0_ps = f0*1e12
let rise_max_ps = max(max(r0, r90), max(r180, r270))*1e12
let fall_max_ps = max(max(f0, f90), max(f180, f270))*1e12
let power_mw = -idd*vdd*1e3

echo
echo "meas_ok = $&meas_ok"
echo "width_ph0_ps = $&width_ph0_ps"
echo "width_ph90_ps = $&width_ph90_ps"
echo "width_ph180_ps = $&width_ph180_ps"
echo "width_ph270_ps = $&width_ph270_ps"
echo "space_0_90_ps = $&space_0_90_ps"
echo "space_90_180_ps = $&space_90_180_ps"
echo "space_180_270_ps = $&space_180_270_ps"
echo "space_270_0_ps = $&space_270_0_ps"
echo "rise_ph0_ps = $&rise_ph0_ps"
echo "fall_ph0_ps = $&fall_ph0_ps"
echo "rise_max_ps = $&rise_max_ps"
echo "fall_max_ps = $&fall_max_ps"
echo "power_mw = $&power_mw"
echo "first_is_ph0 = $&first_is_ph0"
echo "first_is_ph0_late = $&first_is_ph0_late"
echo "late_shift_ps = $&late_shift_ps"
echo "same_phases = $&same_phases"
wrdata lo_divider.txt v(ck_p) v(reset_n) v(ph0) v(ph90) v(ph180) v(ph270) v(ph0_late) v(ph90_late) v(ph180_late) v(ph270_late)
.endc
.end
