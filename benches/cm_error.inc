* output common mode from vset in cycles 10 to 100: 1 ns before the rising edge, as lat rises, and over the
* latch integration until dp + dn falls to 1.5 vdd; the worst goes into worst, and a cycle where lat doesn't
* rise or the latch doesn't decide sets missed
let err = abs((v(xdut.pre_p) + v(xdut.pre_n)) / 2 - v(xdut.vset))
let dsum = v(xdut.dp) + v(xdut.dn)
let worst = $worst
let k = 10
while k <= 100

  * reset phase, the instant lat rises, and the latch integration
  let tk = tfirst_c + (k - 1) * tclk_c
  let tb = tk - 1n
  set tk = $&tk
  set tb = $&tb
  meas tran e_reset find err at=$tb
  * a cycle where lat doesn't rise, or neither dp nor dn falls before lat falls, voids the run
  let tlat = 0
  meas tran tlat when v(xdut.lat)=$half rise=1 td=$tk
  if tlat < tk
    let tlat = tk + 1n
    set missed = 1
  end
  let tl = tlat - 0.05n
  set tl = $&tl
  set tlat = $&tlat
  let tdec = 0
  meas tran tdec when dsum=$both fall=1 td=$tlat
  if tdec < tlat
    let tdec = tlat + 0.5n
    set missed = 1
  end
  if tdec > tlat + tclk_c / 2
    set missed = 1
  end
  set tdec = $&tdec
  meas tran e_lat find err at=$tl
  meas tran e_latch max err from=$tlat to=$tdec

  let here = e_reset
  if e_lat > here
    let here = e_lat
  end
  if e_latch > here
    let here = e_latch
  end
  if here > worst
    let worst = here
  end
  let k = k + 1
end
