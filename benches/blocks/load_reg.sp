load_reg: setup and hold of the load latch at the load pin against lo270
.include circuits/lo_driver.spice

* The latch is open while lo180 is high and closes as lo180 falls, where lo270 rises. The setup
* time is the shortest lead of a load edge on that edge at which the latch takes the new value
* with its output at half swing within 100 ps of the edge, which leaves the arming gate 150 ps
* before lo0 rises. The hold time is the shortest lag of the next load edge at which the latch
* keeps the value. Both are found by bisection, each for a load that rises and one that falls.
.param t_setup_rise=0.5n t_setup_fall=0.5n t_hold_rise=0.5n t_hold_fall=0.5n

* SUPPLIES
vdut vdd 0 {vdd}

* CLOCK
* A copy of lo180 through 50 ohm: open at the start, so the latches take the pins' first levels,
* then 250 ps high at half swing, falling at 1.2125 ns.
vclock clock_src 0 pwl(0 {vdd} 0.2n {vdd} 0.225n 0 0.95n 0 0.975n {vdd} 1.2n {vdd} 1.225n 0)
rclock clock_src clock 50
vreset reset_src 0 pwl(0 0 0.05n 0 0.1n {vdd})
rreset reset_src reset_n 1k

* LOAD PINS
* Each pin is driven through 1 kohm with 50 ps edges. The setup pins change once before the
* edge at 1.2125 ns. The hold pins take the new level 400 ps ahead of that edge and lose it
* t_hold after it.
vsetup_rise setup_rise_src 0 pwl(0 0 {1.2125n - t_setup_rise - 25p} 0 {1.2125n - t_setup_rise + 25p} {vdd})
vsetup_fall setup_fall_src 0 pwl(0 {vdd} {1.2125n - t_setup_fall - 25p} {vdd} {1.2125n - t_setup_fall + 25p} 0)
vhold_rise hold_rise_src 0 pwl(0 0 0.7875n 0 0.8375n {vdd} {1.2125n + t_hold_rise - 25p} {vdd} {1.2125n + t_hold_rise + 25p} 0)
vhold_fall hold_fall_src 0 pwl(0 {vdd} 0.7875n {vdd} 0.8375n 0 {1.2125n + t_hold_fall - 25p} 0 {1.2125n + t_hold_fall + 25p} {vdd})
rsetup_rise setup_rise_src setup_rise_d 1k
rsetup_fall setup_fall_src setup_fall_d 1k
rhold_rise hold_rise_src hold_rise_d 1k
rhold_fall hold_fall_src hold_fall_d 1k

* LATCHES
Xsetup_rise clock setup_rise_d reset_n setup_rise_q setup_rise_q_b vdd 0 lo_load_latch
Xsetup_fall clock setup_fall_d reset_n setup_fall_q setup_fall_q_b vdd 0 lo_load_latch
Xhold_rise clock hold_rise_d reset_n hold_rise_q hold_rise_q_b vdd 0 lo_load_latch
Xhold_fall clock hold_fall_d reset_n hold_fall_q hold_fall_q_b vdd 0 lo_load_latch
csetup_rise_q setup_rise_q 0 15f
csetup_fall_q setup_fall_q 0 15f
chold_rise_q hold_rise_q 0 15f
chold_fall_q hold_fall_q 0 15f

.control
set num_threads=1
save v(clock) v(setup_rise_d) v(setup_fall_d) v(hold_rise_d) v(hold_fall_d) v(setup_rise_q) v(setup_fall_q) v(hold_rise_q) v(hold_fall_q)

* NOMINAL CLOCK TO Q
* With the load edges 500 ps ahead, the output follows the opening edge. Each run is a new plot,
* so the state of the search is kept in variables.
tran 1p 1.8n 0 2p
meas tran vsup find v(clock) at=1.1n
let vh = 0.5 * vsup
meas tran opening when v(clock)=$&vh rise=1
meas tran edge when v(clock)=$&vh fall=2
meas tran q_setup_rise when v(setup_rise_q)=$&vh rise=1 td=0.5n
meas tran q_setup_fall when v(setup_fall_q)=$&vh fall=1 td=0.5n
let limit = edge + 100p
let nominal = max(q_setup_rise, q_setup_fall) - opening
set half = "$&vh"
set edge = "$&edge"
set limit = "$&limit"
set nominal = "$&nominal"

* BISECTION
* Each interval holds a passing lead or lag at good and a failing one at bad.
set good0 = 500e-12
set good1 = 500e-12
set good2 = 500e-12
set good3 = 500e-12
set bad0 = -200e-12
set bad1 = -200e-12
set bad2 = -200e-12
set bad3 = -200e-12
set steps = 0
while $steps < 12
  let try0 = ($good0 + $bad0) / 2
  let try1 = ($good1 + $bad1) / 2
  let try2 = ($good2 + $bad2) / 2
  let try3 = ($good3 + $bad3) / 2
  set try0 = "$&try0"
  set try1 = "$&try1"
  set try2 = "$&try2"
  set try3 = "$&try3"
  alterparam t_setup_rise = $try0
  alterparam t_setup_fall = $try1
  alterparam t_hold_rise = $try2
  alterparam t_hold_fall = $try3
  reset
  tran 1p 1.8n 0 2p
  meas tran late0 find v(setup_rise_q) at=1.7n
  meas tran late1 find v(setup_fall_q) at=1.7n
  meas tran late2 find v(hold_rise_q) at=1.7n
  meas tran late3 find v(hold_fall_q) at=1.7n
  * A failed measure keeps its old value, so each starts from one that fails the test.
  let cross0 = 1
  let cross1 = 1
  meas tran cross0 when v(setup_rise_q)=$half rise=1 td=0.5n
  meas tran cross1 when v(setup_fall_q)=$half fall=1 td=0.5n
  meas tran dip2 min v(hold_rise_q) from=$edge to=1.7n
  meas tran peak3 max v(hold_fall_q) from=$edge to=1.7n
  if late0 gt $half and cross0 le $limit
    set good0 = "$try0"
  else
    set bad0 = "$try0"
  end
  if late1 lt $half and cross1 le $limit
    set good1 = "$try1"
  else
    set bad1 = "$try1"
  end
  if late2 gt $half and dip2 gt $half
    set good2 = "$try2"
  else
    set bad2 = "$try2"
  end
  if late3 lt $half and peak3 lt $half
    set good3 = "$try3"
  else
    set bad3 = "$try3"
  end
  let steps = $steps + 1
  set steps = "$&steps"
end

* RESULTS
* The pin edges lag the source edges by the delay of the 1 kohm input, so the figures are taken
* at the pins in a last run at the passing values. Hold is the lag of the next load edge.
alterparam t_setup_rise = $good0
alterparam t_setup_fall = $good1
alterparam t_hold_rise = $good2
alterparam t_hold_fall = $good3
reset
tran 1p 1.8n 0 2p
meas tran pin_setup_rise when v(setup_rise_d)=$half rise=1
meas tran pin_setup_fall when v(setup_fall_d)=$half fall=1
meas tran pin_hold_rise when v(hold_rise_d)=$half fall=1 td=1n
meas tran pin_hold_fall when v(hold_fall_d)=$half rise=1 td=1n
let ps = 1e12
let load_setup_rise_ps = ($edge - pin_setup_rise) * ps
let load_setup_fall_ps = ($edge - pin_setup_fall) * ps
let load_hold_rise_ps = (pin_hold_rise - $edge) * ps
let load_hold_fall_ps = (pin_hold_fall - $edge) * ps
let load_setup_ps = max(load_setup_rise_ps, load_setup_fall_ps)
let load_hold_ps = max(load_hold_rise_ps, load_hold_fall_ps)
let clock_to_q_ps = $nominal * ps
print load_setup_rise_ps load_setup_fall_ps load_hold_rise_ps load_hold_fall_ps
print load_setup_ps load_hold_ps clock_to_q_ps
.endc
.end
