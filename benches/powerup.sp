sorrel_trip power-up: output common mode against vset, cycles 10 to 100, two starts
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05
.param tclk=40n tfirst=120n

* supply ramp, bias and clock
vdd vdd 0 pwl(0 0 100n {vdd})
iib vdd ibias 10u
vclk clksrc 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clksrc clk 50

* +-5 mV, changed at the start of every other reset phase
vip ip 0 pulse({vcm-2.5m} {vcm+2.5m} {tfirst-20n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vin in 0 pulse({vcm+2.5m} {vcm-2.5m} {tfirst-20n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

* second start: cmfb held at vdd through the ramp, released 10 ns before cycle 1
* (the first start lowers the switch's control by 2 V, so it never closes)
vhold hold holdoff pwl(0 1 110n 1 110.2n 0)
voff holdoff 0 -2
shold xdut.cmfb vdd hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
save v(vdd) v(xdut.pre_p) v(xdut.pre_n) v(xdut.vset) v(xdut.lat) v(xdut.dp) v(xdut.dn)
set worst = 0
foreach start 1 2
  if $start = 2
    alter voff dc = 0
  end
  tran 0.05n 4100n uic
  linearize
  let step = time[1] - time[0]
  let err = abs((v(xdut.pre_p) + v(xdut.pre_n)) / 2 - v(xdut.vset))
  let worst = $worst
  let k = 10
  while k <= 100
    let tk = 120n + (k - 1) * 40n
    let before = floor((tk - 1n) / step)
    let half = v(vdd)[before] / 2
    let both = 3 * half
    set tk = $&tk
    set half = $&half
    set both = $&both
    meas tran tlat when v(xdut.lat)=$half rise=1 td=$tk
    meas tran tdec when v(xdut.dp)+v(xdut.dn)=$both fall=1 td=$tk
    let ilat = floor((tlat - 0.05n) / step)
    let idec = floor(tdec / step) + 1
    let here = err[before]
    if err[ilat] > here
      let here = err[ilat]
    end
    if vecmax(err[ilat,idec]) > here
      let here = vecmax(err[ilat,idec])
    end
    if here > worst
      let worst = here
    end
    let k = k + 1
  end
  set worst = $&worst
  echo "start $start: worst so far $worst V"
  destroy all
end
let cm_error_mv = 1000 * $worst
print cm_error_mv
.endc
.end
