sorrel_trip trip point and its shift under supply ripple
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p

* schedule in decisions, decision k at the rising clock edge tfirst + (k - 1) tclk
.param tclk=40n tfirst=120n
* the searches start near the trip point to keep the run short (design review R4): the offset search
* covers +-10.2 mV, over five sigma at every corner, in 10 uV steps, and each ripple search +-0.6 mV, over
* the stretch limit of 0.5 mV, in 40 uV steps (a fifth step, to 20 uV, cost 10 more cycles a run). A larger figure voids the run, so it can fail unmeasured but
* never pass unseen. The offset search starts at decision 10, once the loop has settled from power-up: the
* search after the ripple, which holds it to 20 uV, voided 12 of 60 runs that started at decision 3 and 1
* of 60 that started at decision 6.
.param coarse_start=10 coarse_steps=10 fine_steps=4 ripple_settle=3
.param ripple_on='coarse_start + coarse_steps' set_a='ripple_on + ripple_settle'
.param set_b='set_a + 5 * fine_steps + ripple_settle'
.param ripple_end='set_b + 5 * fine_steps - 1'
.param repeat_start='ripple_end + 3' repeat_steps=4
.param last_decision='repeat_start + repeat_steps - 1'
.param tstop='tfirst + (last_decision - 1) * tclk + 20n'
.csparam tfirst_c=tfirst tclk_c=tclk vcm_c=vcm vdd_c=vdd
.csparam coarse_start_c=coarse_start coarse_steps_c=coarse_steps set_a_c=set_a set_b_c=set_b
.csparam fine_steps_c=fine_steps repeat_start_c=repeat_start last_decision_c=last_decision tstop_c=tstop

* ripple: 100 mV pk-pk, 20 MHz, 1 ns edges, rising ripple_delay after the clock edge of decision set_a
* (edge centre to clock 50 %) and, once inverted ripple_settle decisions before set_b, falling as late
* after that of set_b. It is switched on, inverted and switched off 2.5 ns off its edges, where it is flat.
* Search i meets edges 5 ns apart: search 0 one ripple_delay after its clock edge, search 2 one 5 ns
* earlier. At 4.5 ns search 2's edge comes 0.5 ns before the clock edge, where `make ripple-sweep` found
* the largest shift on every sample it ran (doc/runs/README.md).
.param ripple_delay=4.5n
.param edge_delay={ripple_delay}
.param t_on='tfirst + (ripple_on - 1) * tclk + edge_delay + 2.5n'
.param t0a='tfirst + (set_a - 1) * tclk + edge_delay - 0.5n'
.param t0b='tfirst + (set_b - 1) * tclk - 25n + edge_delay - 0.5n'
.param t_inv='tfirst + (set_b - ripple_settle - 1) * tclk + edge_delay + 2.5n'
.param t_off='tfirst + ripple_end * tclk + edge_delay + 2.5n'
.func ramp1(x) {min(max(x / 1n, 0), 1)}
.func phase(t, t0) {t - t0 - 50n * floor((t - t0) / 50n)}
.func square(t, t0) {-50m + 100m * (ramp1(phase(t, t0)) - ramp1(phase(t, t0) - 25n))}

* supply ramp, ripple, bias and clock
vsupply vdd_dc 0 pwl(0 0 100n {vdd})
bripple vdd vdd_dc v = ramp1(time - t_on) * (1 - ramp1(time - t_off))
+ * ((1 - ramp1(time - t_inv)) * square(time, t0a) + ramp1(time - t_inv) * square(time, t0b))
.include bias_source.inc
vclk clksrc 0 pulse(0 {vdd} {tfirst - 0.1n} 0.2n 0.2n {tclk / 2 - 0.2n} {tclk})
rclk clksrc clk 50

* inputs, moved by the search at each falling clock edge
vip ip 0 dc {vcm}
vin in 0 dc {vcm}
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.lat) v(xdut.dp) v(xdut.dn)
.include ../build/stress/stress_save.inc
let coarse = 5.12m
let fine = 0.32m
let trip = 0
let step = coarse
let again = 0
let again_step = 40u
let da = vector(10) * 0
let fine_step = vector(10) * 0 + fine
let invalid = 0

* owner of each decision: the ripple search that it belongs to, or -1
let owner = vector(last_decision_c + 2) * 0 - 1
let m = 0
while m < 5 * fine_steps_c
  let owner[set_a_c + m] = m - 5 * floor(m / 5)
  let owner[set_b_c + m] = 5 + m - 5 * floor(m / 5)
  let m = m + 1
end

let k = 1
let t_read = tfirst_c + 19.9n
set t_stop = $&t_read
stop when time > $t_stop
* 0.2 ns steps at most: with 1 ns a strongArm fed within microvolts of its trip point could hold dp and
* dn balanced through a whole phase, which no noise breaks in a simulation
tran 0.5n $&tstop_c 0 0.2n uic

while k <= last_decision_c
  let n = length(time) - 1
  let decision = v(outp)[n] - v(outn)[n]
  if abs(decision) < 0.5 * vdd_c
    if k >= coarse_start_c
      let invalid = invalid + 1
    end
  end
  let down = 0
  if decision > 0
    let down = 1
  end

  * offset search, one decision a step
  if k >= coarse_start_c
    if k < coarse_start_c + coarse_steps_c
      if down > 0.5
        let trip = trip - step
      else
        let trip = trip + step
      end
      let step = step / 2
    end
  end

  * interleaved ripple searches, search i takes every fifth decision of its set
  let i = owner[k]
  if i > -0.5
    if down > 0.5
      let da[i] = da[i] - fine_step[i]
    else
      let da[i] = da[i] + fine_step[i]
    end
    let fine_step[i] = fine_step[i] / 2
  end

  * offset search again without ripple, from the trip point found, 40 uV first
  if k >= repeat_start_c
    if down > 0.5
      let again = again - again_step
    else
      let again = again + again_step
    end
    let again_step = again_step / 2
  end

  * input for the next decision
  let x = trip
  let i = owner[k + 1]
  if i > -0.5
    let x = trip + da[i]
  end
  if k + 1 >= repeat_start_c
    let x = trip + again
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
let k = coarse_start_c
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

* device stress from the end of the supply ramp
let stress_from = 100n
.include ../build/stress/stress_measure.inc
.include stress_figures.inc

* a search that ends within its last step of its range's edge never crossed the trip point
let coarse_edge = 2 * coarse - 2 * coarse / 2^coarse_steps_c
let fine_edge = 2 * fine - 2 * fine / 2^fine_steps_c
let offset_mv = trip * 1e3
let shift_mv = 0
let ended = 0
let i = 0
while i < 10
  if abs(da[i]) > fine_edge - 1u
    let ended = ended + 1
  end
  if abs(da[i]) > shift_mv / 1e3
    let shift_mv = abs(da[i]) * 1e3
  end
  let i = i + 1
end
let again_mv = (trip + again) * 1e3
let da_mv = da * 1e3
echo ripple searches in mV from the trip point: $&da_mv
echo trip point $&offset_mv mV before the ripple searches and $&again_mv mV after them
let void = missed
if invalid > 0
  echo Error: $&invalid searched decisions had outp and outn less than vdd/2 apart
  let void = void + 1
end
if abs(trip) > coarse_edge - 1u
  echo Error: the offset search ended at the edge of its range
  let void = void + 1
end
if abs(again) > 20u
  echo Error: the trip point moved by more than 20 uV between the searches before and after the ripple
  let void = void + 1
end
if ended > 0
  echo Error: $&ended ripple searches ended at the edge of their range
  let void = void + 1
end
if void = 0
  print offset_mv
  print shift_mv
end
rusage time
.endc
.end
