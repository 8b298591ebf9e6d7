sorrel_trip clock-to-valid delay at 5 mV overdrive, and hysteresis
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p

* decision k at the rising clock edge tfirst + (k - 1) tclk
.param tclk=40n tfirst=120n
.param search_start=6 search_steps=8 hysteresis_steps=5
.param rise_step='search_start + search_steps + 2' fall_step='rise_step + 3'
.param last_decision='fall_step + 6 * hysteresis_steps'
.param tstop='tfirst + (last_decision - 1) * tclk + 20n'
.csparam tfirst_c=tfirst tclk_c=tclk vcm_c=vcm vdd_c=vdd tstop_c=tstop
.csparam search_start_c=search_start search_steps_c=search_steps rise_step_c=rise_step fall_step_c=fall_step
.csparam hysteresis_steps_c=hysteresis_steps last_decision_c=last_decision

vdd vdd 0 pwl(0 0 100n {vdd})
.include bias_source.inc
vclk clksrc 0 pulse(0 {vdd} {tfirst - 0.1n} 0.2n 0.2n {tclk / 2 - 0.2n} {tclk})
rclk clksrc clk 50

* inputs, moved at the start of each reset phase
vip ip 0 dc {vcm}
vin in 0 dc {vcm}
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

* gmin 2e-9 in this deck, over the configuration's 1e-9: with 1e-9 the run at fast_hot, vcm 1.4 V stopped on
* a timestep too small after a NaN in the npn self-heating (design note "Transient runs stopped on a timestep
* too small"); against 1e-10 the delay at tt and at fast_hot, vcm 0.7 V moved under 1 ps
.option gmin=2e-9

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(xdut.ref) v(xdut.eq) v(xdut.lat) v(xdut.smp) v(xdut.dp) v(xdut.dn)
let search = 5.12m
let trip = 0
let step = search
let hysteresis_step = 0.16m
let above = 0
let above_step = hysteresis_step
let below = 0
let below_step = hysteresis_step
let invalid = 0
let k = 1
let t_read = tfirst_c + 19.9n
set t_stop = $&t_read
stop when time > $t_stop
* 0.2 ns steps at most: with longer ones a strongArm fed within microvolts of its trip point could hold
* dp and dn balanced through a whole phase, which no noise breaks in a simulation
tran 0.5n $&tstop_c 0 0.2n uic

* trip point search, -20 mV to +5 mV and +20 mV to -5 mV about it, then the trip point approached
* from above and from below: each step after two decisions at +20 mV, or at -20 mV
while k <= last_decision_c
  let n = length(time) - 1
  let decision = v(outp)[n] - v(outn)[n]
  if k >= search_start_c
    if abs(decision) < 0.5 * vdd_c
      let invalid = invalid + 1
    end
  end
  let down = 0
  if decision > 0
    let down = 1
  end
  if k >= search_start_c
    if k < search_start_c + search_steps_c
      if down > 0.5
        let trip = trip - step
      else
        let trip = trip + step
      end
      let step = step / 2
    end
  end

  * hysteresis searches, one step of each in every six decisions
  let role = k - fall_step_c - 1
  let role = role - 6 * floor(role / 6)
  if k > fall_step_c
    if role = 2
      if down > 0.5
        let above = above - above_step
      else
        let above = above + above_step
      end
      let above_step = above_step / 2
    end
    if role = 5
      if down > 0.5
        let below = below - below_step
      else
        let below = below + below_step
      end
      let below_step = below_step / 2
    end
  end

  * input for the next decision
  let x = trip
  if k + 1 >= search_start_c + search_steps_c
    let x = trip - 20m
  end
  if k + 1 = rise_step_c
    let x = trip + 5m
  end
  if k + 1 > rise_step_c
    let x = trip + 20m
  end
  if k + 1 = fall_step_c
    let x = trip - 5m
  end
  let role = k - fall_step_c
  let role = role - 6 * floor(role / 6)
  if k + 1 > fall_step_c
    let x = trip + 20m
    if role = 2
      let x = trip + above
    end
    if role > 2.5
      let x = trip - 20m
    end
    if role = 5
      let x = trip + below
    end
  end
  let vp = vcm_c + x / 2
  let vn = vcm_c - x / 2
  alter vip dc = vp
  alter vin dc = vn

  let k = k + 1
  if k <= last_decision_c
    let t_read = tfirst_c + (k - 1) * tclk_c + 19.9n
    delete all
    set t_stop = $&t_read
    stop when time > $t_stop
    resume
  end
end

* strongArm decision in every searched cycle: dp and dn high as lat rises, one of them low before the clock falls
let half = vdd_c / 2
let missed = 0
let k = search_start_c
while k <= last_decision_c
  let t0 = tfirst_c + (k - 1) * tclk_c
  let t1 = t0 + tclk_c / 2 - 1n
  let lat_up = 0
  meas tran lat_up when v(xdut.lat)=$&half rise=1 from=$&t0 to=$&t1
  meas tran dp_lat find v(xdut.dp) at=$&lat_up
  meas tran dn_lat find v(xdut.dn) at=$&lat_up
  meas tran dp_end find v(xdut.dp) at=$&t1
  meas tran dn_end find v(xdut.dn) at=$&t1
  if lat_up < t0
    echo Error: cycle $&k: lat did not rise
    let missed = missed + 1
  else
    if dp_lat < half | dn_lat < half | abs(dp_end - dn_end) < half
      echo Error: cycle $&k: no strongArm decision after lat rose. dp went from $&dp_lat V to $&dp_end V and dn from $&dn_lat V to $&dn_end V
      let missed = missed + 1
    end
  end
  let k = k + 1
end

* valid: the later output crossing at vdd/2, from clk at vdd/2, at the rising and at the falling step
let late = 0
let tcv_ns = 0
let edge = tfirst_c + (rise_step_c - 1) * tclk_c
let t0 = edge - 1n
let t1 = edge + tclk_c / 2
let clk_up = 0
let cross_a = 0
let cross_b = 0
meas tran clk_up when v(clk)=$&half rise=1 from=$&t0 to=$&t1
meas tran cross_a when v(outp)=$&half rise=1 from=$&clk_up to=$&t1
meas tran cross_b when v(outn)=$&half fall=1 from=$&clk_up to=$&t1
if cross_a < clk_up | cross_b < clk_up
  let late = late + 1
end
let valid_rise_ns = (cross_a - clk_up) * 1e9
if cross_b > cross_a
  let valid_rise_ns = (cross_b - clk_up) * 1e9
end
let edge = tfirst_c + (fall_step_c - 1) * tclk_c
let t0 = edge - 1n
let t1 = edge + tclk_c / 2
let clk_up = 0
let cross_a = 0
let cross_b = 0
meas tran clk_up when v(clk)=$&half rise=1 from=$&t0 to=$&t1
meas tran cross_a when v(outn)=$&half rise=1 from=$&clk_up to=$&t1
meas tran cross_b when v(outp)=$&half fall=1 from=$&clk_up to=$&t1
if cross_a < clk_up | cross_b < clk_up
  let late = late + 1
end
let valid_fall_ns = (cross_a - clk_up) * 1e9
if cross_b > cross_a
  let valid_fall_ns = (cross_b - clk_up) * 1e9
end
let tcv_ns = valid_rise_ns
if valid_fall_ns > tcv_ns
  let tcv_ns = valid_fall_ns
end
echo valid $&valid_rise_ns ns after the rising step and $&valid_fall_ns ns after the falling step

* clkgen order at both measured decisions: ref, eq open, then lat; lat, eq, smp, ref at the fall
let out_of_order = 0
let clock_gap_ns = 1e3
let t_rise = tfirst_c + (rise_step_c - 1) * tclk_c
let t_fall = tfirst_c + (fall_step_c - 1) * tclk_c
set t_rise = $&t_rise
set t_fall = $&t_fall
foreach edge $t_rise $t_fall
  let t0 = $edge - 1n
  let t1 = $edge + 19n
  set t0 = $&t0
  set t1 = $&t1
  meas tran ref_open when v(xdut.ref)=$&half fall=1 td=$t0
  meas tran eq_open when v(xdut.eq)=$&half fall=1 td=$t0
  meas tran lat_up when v(xdut.lat)=$&half rise=1 td=$t0
  meas tran smp_close when v(xdut.smp)=$&half rise=1 td=$t0
  meas tran lat_down when v(xdut.lat)=$&half fall=1 td=$t1
  meas tran eq_close when v(xdut.eq)=$&half rise=1 td=$t1
  meas tran smp_open when v(xdut.smp)=$&half fall=1 td=$t1
  meas tran ref_close when v(xdut.ref)=$&half rise=1 td=$t1
  let gaps = vector(6)
  let gaps[0] = eq_open - ref_open
  let gaps[1] = lat_up - eq_open
  let gaps[2] = smp_close - ref_open
  let gaps[3] = eq_close - lat_down
  let gaps[4] = smp_open - eq_close
  let gaps[5] = ref_close - smp_open
  let gap_ns = vecmin(gaps) * 1e9
  if gap_ns < clock_gap_ns
    let clock_gap_ns = gap_ns
  end
  if gap_ns <= 0
    let out_of_order = out_of_order + 1
  end
  let lat_gap_ns = gaps[1] * 1e9
  echo clkgen at $edge s: eq to lat $&lat_gap_ns ns and smallest gap $&gap_ns ns
end

* a search that ends within its last step of its range's edge never crossed the trip point
let trip_mv = trip * 1e3
let above_mv = (trip + above) * 1e3
let below_mv = (trip + below) * 1e3
let hysteresis_mv = abs(below - above) * 1e3
* the mean of the two approaches resolves the nominal trip point to 10 uV, the coarse search to 40 uV;
* rounded to 0.1 uV, so that a sum of steps that cancels reads 0 and not its rounding error
let trip_abs_mv = floor(abs(trip + (above + below) / 2) * 1e7 + 0.5) / 1e4
echo trip point $&trip_mv mV: $&below_mv mV after decisions below it and $&above_mv mV after decisions above it
let search_edge = 2 * search - 2 * search / 2^search_steps_c
let hysteresis_edge = 2 * hysteresis_step - 2 * hysteresis_step / 2^hysteresis_steps_c
let void = missed
if invalid > 0
  echo Error: $&invalid search decisions had outp and outn less than vdd/2 apart
  let void = void + 1
end
if abs(trip) > search_edge - 1u
  echo Error: the trip point search ended at the edge of its range
  let void = void + 1
end
if abs(above) > hysteresis_edge - 0.1u | abs(below) > hysteresis_edge - 0.1u
  echo Error: a hysteresis search ended at the edge of its range
  let void = void + 1
end
if late > 0
  echo Error: an output did not cross vdd/2 within half a period of a step
  let void = void + 1
end
if out_of_order > 0
  echo Error: clkgen edges out of order, smallest gap $&clock_gap_ns ns
  let void = void + 1
end
if void = 0
  print trip_mv
  print tcv_ns
  print hysteresis_mv
  print clock_gap_ns
  print trip_abs_mv
end
rusage time
.endc
.end
