sorrel_trip model parameters: strongarm regeneration and SR latch delay from a differential input voltage
.param vdd=3.3 vcm=1.05

* the preamp as the latch sees it, from the model's preamp run: output level, and per side half the
* differential output resistance and twice the differential capacitance
.param pre_cm=2.4 rout=1.6meg cout=0.66p
* lat from the clock run: its 10 to 90 % rise time
* lat at 8 ns: the rated strongArm's narrow precharge pmos take some 5 ns to lift the output that the
* SR latch's preset pulled low, and at 3 ns that output still stood low enough to decide 20 and 40 mV wrong
.param lat_rise=0.1n tlat=8n
.csparam vdd_c=vdd pre_cm_c=pre_cm tlat_c=tlat

vdd vdd 0 {vdd}
vsp srcp 0 dc {pre_cm}
vsn srcn 0 dc {pre_cm}
rsp srcp pre_p {rout}
rsn srcn pre_n {rout}
csp pre_p 0 {cout}
csn pre_n 0 {cout}
vlat lat 0 pwl(0 0 {tlat - 0.625 * lat_rise} 0 {tlat + 0.625 * lat_rise} {vdd})

xlatch vdd 0 pre_p pre_n lat dp dn strongarm
xsr vdd 0 dp dn outp outn srlatch
cw_pre_p pre_p 0 3f
cw_pre_n pre_n 0 3f
cw_lat lat 0 4f
cw_dp dp 0 2f
cw_dn dn 0 2f
cop outp 0 50f
con outn 0 50f

* the SR latch is set against the coming decision by a 0.5 ns pull-down on one strongarm output
vset_p setp 0 pwl(0 0 1 0)
vset_n setn 0 pwl(0 0 1 0)
sset_p dp 0 setp 0 pulldown
sset_n dn 0 setn 0 pulldown
.model pulldown sw(vt=0.5 vh=0.1 ron=1k roff=1e12)

.control
set num_threads=1
let half = vdd_c / 2
let missed = 0
let t_end = tlat_c + 4n
foreach dv 20m 40m 80m 160m 320m -20m -40m -80m -160m -320m
  let vp = pre_cm_c + $dv / 2
  let vn = pre_cm_c - $dv / 2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  if $dv > 0
    alter @vset_n[pwl] = [ 0 0 0.5n 0 0.6n 1 1.1n 1 1.2n 0 ]
    alter @vset_p[pwl] = [ 0 0 1 0 ]
  else
    alter @vset_n[pwl] = [ 0 0 1 0 ]
    alter @vset_p[pwl] = [ 0 0 0.5n 0 0.6n 1 1.1n 1 1.2n 0 ]
  end
  tran 2p $&t_end 0 5p

  * regeneration: lat at vdd/2 until dp and dn are vdd/2 apart; then the later output crossing
  let t0 = tlat_c - 1n
  let lat_up = 0
  let split = 0
  let out_a = 0
  let out_b = 0
  meas tran lat_up when v(lat)=$&half rise=1 from=$&t0
  let apart = v(dn) - v(dp)
  if $dv < 0
    let apart = v(dp) - v(dn)
  end
  meas tran split when apart=$&half rise=1 from=$&lat_up
  if $dv > 0
    meas tran out_a when v(outp)=$&half rise=1 from=$&lat_up
    meas tran out_b when v(outn)=$&half fall=1 from=$&lat_up
  else
    meas tran out_a when v(outn)=$&half rise=1 from=$&lat_up
    meas tran out_b when v(outp)=$&half fall=1 from=$&lat_up
  end
  if lat_up < t0 | split < lat_up | out_a < split | out_b < split
    echo Error: input $dv V: no decision of the right sign after lat rose
    let missed = missed + 1
  else
    let out_up = out_a
    if out_b > out_a
      let out_up = out_b
    end
    let regeneration_ns = (split - lat_up) * 1e9
    let sr_ns = (out_up - split) * 1e9
    let dv_mv = $dv * 1e3
    echo latch point: dv_mv $&dv_mv regeneration_ns $&regeneration_ns sr_ns $&sr_ns
  end
  destroy all
end
if missed = 0
  echo latch runs complete
end
rusage time
.endc
.end
