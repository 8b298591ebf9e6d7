sorrel_trip model parameters: clock generator delays, and preamp output at lat against a supply step's time
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.param tclk=40n tfirst=120n settle=12 step=100m
.param tstop='tfirst + (settle + 14) * tclk'
.csparam tfirst_c=tfirst tclk_c=tclk vdd_c=vdd settle_c=settle step_c=step tstop_c=tstop

* quiet cycle settle + 2k - 1, then in cycle settle + 2k a 100 mV supply pulse with 1 ns edges, its rising
* edge centred at offset k from the clock edge and its top 12 ns long, so that it has not begun to fall at lat
.param off1=-8n off2=-4n off3=-2n off4=-1n off5=-0.5n off6=0 off7=0.5n
.csparam off1_c=off1 off2_c=off2 off3_c=off3 off4_c=off4 off5_c=off5 off6_c=off6 off7_c=off7
vramp vramp 0 pwl(0 0 100n {vdd})
vstep1 vs1 vramp pulse(0 {step} {tfirst + (settle + 1) * tclk + off1 - 0.5n} 1n 1n 12n 1)
vstep2 vs2 vs1 pulse(0 {step} {tfirst + (settle + 3) * tclk + off2 - 0.5n} 1n 1n 12n 1)
vstep3 vs3 vs2 pulse(0 {step} {tfirst + (settle + 5) * tclk + off3 - 0.5n} 1n 1n 12n 1)
vstep4 vs4 vs3 pulse(0 {step} {tfirst + (settle + 7) * tclk + off4 - 0.5n} 1n 1n 12n 1)
vstep5 vs5 vs4 pulse(0 {step} {tfirst + (settle + 9) * tclk + off5 - 0.5n} 1n 1n 12n 1)
vstep6 vs6 vs5 pulse(0 {step} {tfirst + (settle + 11) * tclk + off6 - 0.5n} 1n 1n 12n 1)
vstep7 vdd vs6 pulse(0 {step} {tfirst + (settle + 13) * tclk + off7 - 0.5n} 1n 1n 12n 1)
.include bias_source.inc
vclk clksrc 0 pulse(0 {vdd} {tfirst - 0.1n} 0.2n 0.2n {tclk / 2 - 0.2n} {tclk})
rclk clksrc clk 50

* equal inputs
vip ip 0 dc {vcm}
vin in 0 dc {vcm}
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

.control
set num_threads=1
save v(clk) v(vdd) v(xdut.eq) v(xdut.lat) v(xdut.pre_p) v(xdut.pre_n)
tran 0.5n $&tstop_c 0 0.5n uic

* clock delays from clk at vdd/2 in every quiet cycle, preamp output at lat in every cycle
let half = vdd_c / 2
let lat_low = 0.1 * vdd_c
let lat_high = 0.9 * vdd_c
let missed = 0
let offsets = vector(7)
let offsets[0] = off1_c
let offsets[1] = off2_c
let offsets[2] = off3_c
let offsets[3] = off4_c
let offsets[4] = off5_c
let offsets[5] = off6_c
let offsets[6] = off7_c
let k = settle_c
while k <= settle_c + 14
  let edge = tfirst_c + (k - 1) * tclk_c
  let t0 = edge - 1n
  let t1 = edge + 10n
  let clk_up = 0
  let eq_open = 0
  let lat_up = 0
  let lat_10 = 0
  let lat_90 = 0
  meas tran clk_up when v(clk)=$&half rise=1 from=$&t0 to=$&t1
  meas tran eq_open when v(xdut.eq)=$&half fall=1 from=$&t0 to=$&t1
  meas tran lat_up when v(xdut.lat)=$&half rise=1 from=$&t0 to=$&t1
  meas tran lat_10 when v(xdut.lat)=$&lat_low rise=1 from=$&t0 to=$&t1
  meas tran lat_90 when v(xdut.lat)=$&lat_high rise=1 from=$&t0 to=$&t1
  if clk_up < t0 | eq_open < clk_up | lat_up < eq_open | lat_90 < lat_10
    echo Error: cycle $&k: clock edges not found in order
    let missed = missed + 1
  else
    meas tran pre_p_lat find v(xdut.pre_p) at=$&lat_up
    meas tran pre_n_lat find v(xdut.pre_n) at=$&lat_up
    let pre_at_lat = pre_p_lat - pre_n_lat
    let eq_ns = (eq_open - clk_up) * 1e9
    let lat_ns = (lat_up - clk_up) * 1e9
    let lat_rise_ns = (lat_90 - lat_10) * 1e9
    let pre_mv = pre_at_lat * 1e3
    let index = (k - settle_c) / 2 - 1
    if k > settle_c & index = floor(index)
      let step_ns = offsets[index] * 1e9
      echo clock cycle $&k: step_ns $&step_ns lat_ns $&lat_ns pre_at_lat_mv $&pre_mv
    else
      echo clock cycle $&k: quiet eq_ns $&eq_ns lat_ns $&lat_ns lat_rise_ns $&lat_rise_ns pre_at_lat_mv $&pre_mv
    end
  end
  let k = k + 1
end
if missed = 0
  echo clock runs complete
end
rusage time
.endc
.end
