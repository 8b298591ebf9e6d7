sorrel_trip clock-to-valid delay at 5 mV overdrive
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05

* decision k at the rising clock edge tfirst + (k - 1) tclk
.param tclk=40n tfirst=120n
.param search_start=11 search_steps=8 rise_step=21 fall_step=24
.param tstop='tfirst + fall_step * tclk'
.csparam tfirst_c=tfirst tclk_c=tclk vcm_c=vcm vdd_c=vdd tstop_c=tstop
.csparam search_start_c=search_start search_steps_c=search_steps rise_step_c=rise_step fall_step_c=fall_step

vdd vdd 0 pwl(0 0 100n {vdd})
iib vdd ibias 10u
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

.control
set num_threads=1
save v(outp) v(outn) v(xdut.ref) v(xdut.eq) v(xdut.lat) v(xdut.smp)
let trip = 0
let step = 5.12m
let invalid = 0
let k = 1
let t_read = tfirst_c + 19.9n
set t_stop = $&t_read
stop when time > $t_stop
tran 0.5n $&tstop_c 0 0.5n uic

* trip point search, then -20 mV to +5 mV and +20 mV to -5 mV about it
while k < fall_step_c
  let n = length(time) - 1
  let decision = v(outp)[n] - v(outn)[n]
  if k >= search_start_c
    if abs(decision) < 0.5 * vdd_c
      let invalid = invalid + 1
    end
    if k < search_start_c + search_steps_c
      if decision > 0
        let trip = trip - step
      else
        let trip = trip + step
      end
      let step = step / 2
    end
  end
  let x = trip
  if k >= search_start_c + search_steps_c
    let x = trip - 20m
    if k = rise_step_c - 1
      let x = trip + 5m
    end
    if k >= rise_step_c
      let x = trip + 20m
    end
    if k = fall_step_c - 1
      let x = trip - 5m
    end
  end
  let vp = vcm_c + x / 2
  let vn = vcm_c - x / 2
  alter vip dc = vp
  alter vin dc = vn
  let k = k + 1
  let t_read = tfirst_c + (k - 1) * tclk_c + 19.9n
  delete all
  if k < fall_step_c
    set t_stop = $&t_read
    stop when time > $t_stop
  end
  resume
end

* clk to output at their 50 % points
let half = vdd_c / 2
set half = $&half
let t_rise = tfirst_c + (rise_step_c - 1) * tclk_c
let t_fall = tfirst_c + (fall_step_c - 1) * tclk_c
set t_rise = $&t_rise
set t_fall = $&t_fall
meas tran tp when v(outp)=$half rise=1 td=$t_rise
meas tran tn when v(outn)=$half rise=1 td=$t_fall
let tcv_ns = (tp - t_rise) * 1e9
if (tn - t_fall) * 1e9 > tcv_ns
  let tcv_ns = (tn - t_fall) * 1e9
end

* clkgen order at both measured decisions: ref, eq open, then lat; lat, eq, smp, ref at the fall
let out_of_order = 0
let gap_ns = 1
foreach edge $t_rise $t_fall
  let t0 = $edge - 1n
  let t1 = $edge + 19n
  set t0 = $&t0
  set t1 = $&t1
  meas tran ref_open when v(xdut.ref)=$half fall=1 td=$t0
  meas tran eq_open when v(xdut.eq)=$half fall=1 td=$t0
  meas tran lat_up when v(xdut.lat)=$half rise=1 td=$t0
  meas tran smp_close when v(xdut.smp)=$half rise=1 td=$t0
  meas tran lat_down when v(xdut.lat)=$half fall=1 td=$t1
  meas tran eq_close when v(xdut.eq)=$half rise=1 td=$t1
  meas tran smp_open when v(xdut.smp)=$half fall=1 td=$t1
  meas tran ref_close when v(xdut.ref)=$half rise=1 td=$t1
  let gaps = vector(6)
  let gaps[0] = eq_open - ref_open
  let gaps[1] = lat_up - eq_open
  let gaps[2] = smp_close - ref_open
  let gaps[3] = eq_close - lat_down
  let gaps[4] = smp_open - eq_close
  let gaps[5] = ref_close - smp_open
  if vecmin(gaps) * 1e9 < gap_ns
    let gap_ns = vecmin(gaps) * 1e9
  end
  if vecmin(gaps) <= 0
    let out_of_order = out_of_order + 1
  end
  let lat_gap_ns = gaps[1] * 1e9
  echo clkgen at $edge s: eq to lat $&lat_gap_ns ns, smallest gap $&gap_ns ns
end

if invalid > 0
  echo Error: $&invalid search decisions had outp and outn less than vdd/2 apart
else
  if out_of_order > 0
    echo Error: clkgen edges out of order, smallest gap $&gap_ns ns
  else
    print tcv_ns
  end
end
rusage time
.endc
.end
