sorrel_trip supply power over 25 decisions, input alternating +-5 mV
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.param tclk=40n tfirst=120n
.param tstart='tfirst + 10 * tclk' tstop='tstart + 25 * tclk'
.csparam vdd_c=vdd tfirst_c=tfirst tclk_c=tclk tstart_c=tstart tstop_c=tstop

* supply ramp, bias from the same supply, clock
vdd vdd 0 pwl(0 0 100n {vdd})
.include bias_source.inc
vclk clksrc 0 pulse(0 {vdd} {tfirst - 0.1n} 0.2n 0.2n {tclk / 2 - 0.2n} {tclk})
rclk clksrc clk 50

* +-5 mV, changed at the start of every reset phase
vip ip 0 pulse({vcm - 2.5m} {vcm + 2.5m} {tfirst - 20n} 0.2n 0.2n {tclk - 0.2n} {2 * tclk})
vin in 0 pulse({vcm + 2.5m} {vcm - 2.5m} {tfirst - 20n} 0.2n 0.2n {tclk - 0.2n} {2 * tclk})
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

.control
set num_threads=1
save i(vdd) v(outp) v(outn) v(xdut.lat) v(xdut.dp) v(xdut.dn)
tran 0.5n $&tstop_c 0 0.5n uic
meas tran supply_current avg i(vdd) from=$&tstart_c to=$&tstop_c
let supply_mw = -supply_current * vdd_c * 1e3

* every measured cycle: dp and dn high as lat rises, one of them low before the clock falls,
* and a decision opposite to the one before
let half = vdd_c / 2
let dec = v(outp) - v(outn)
let missed = 0
let repeats = 0
let previous = 0
let k = (tstart_c - tfirst_c) / tclk_c + 1
while k <= (tstop_c - tfirst_c) / tclk_c
  let t0 = tfirst_c + (k - 1) * tclk_c
  let t1 = t0 + tclk_c / 2 - 1n
  let lat_up = 0
  meas tran lat_up when v(xdut.lat)=$&half rise=1 from=$&t0 to=$&t1
  meas tran dp_lat find v(xdut.dp) at=$&lat_up
  meas tran dn_lat find v(xdut.dn) at=$&lat_up
  meas tran dp_end find v(xdut.dp) at=$&t1
  meas tran dn_end find v(xdut.dn) at=$&t1
  meas tran dec_end find dec at=$&t1
  if lat_up < t0
    echo Error: cycle $&k: lat did not rise
    let missed = missed + 1
  else
    if dp_lat < half | dn_lat < half | abs(dp_end - dn_end) < half
      echo Error: cycle $&k: no strongArm decision after lat rose. dp went from $&dp_lat V to $&dp_end V and dn from $&dn_lat V to $&dn_end V
      let missed = missed + 1
    end
  end
  if abs(dec_end) < half | dec_end * previous > 0
    echo Error: cycle $&k: outp - outn is $&dec_end V after $&previous V
    let repeats = repeats + 1
  end
  let previous = dec_end
  let k = k + 1
end
if missed + repeats = 0
  print supply_mw
end
rusage time
.endc
.end
