sorrel_trip power-up: output common mode against vset, cycles 10 to 100, two starts, npn voltages throughout
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.param tclk=40n tfirst=120n
.param tover='tfirst + 100 * tclk - 20n' tstop='tfirst + 104 * tclk'

* supply ramp, bias and clock
vdd vdd 0 pwl(0 0 100n {vdd})
.include bias_source.inc
vclk clksrc 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clksrc clk 50

* +-5 mV, changed at the start of every reset phase
vip ip1 0 pulse({vcm-2.5m} {vcm+2.5m} {tfirst-20n} 0.2n 0.2n {tclk-0.2n} {2*tclk})
vin in1 0 pulse({vcm+2.5m} {vcm-2.5m} {tfirst-20n} 0.2n 0.2n {tclk-0.2n} {2*tclk})

* then overload for decisions 101 to 104, after the sampled cycles: inp near 0 V and inn at vdd, then swapped
vop ip ip1 pwl(0 0 {tover} 0 {tover + 0.2n} {-vcm} {tover + 2 * tclk} {-vcm} {tover + 2 * tclk + 0.2n} {vdd - vcm})
von in in1 pwl(0 0 {tover} 0 {tover + 0.2n} {vdd - vcm} {tover + 2 * tclk} {vdd - vcm} {tover + 2 * tclk + 0.2n} {-vcm})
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

.csparam vdd_c=vdd tclk_c=tclk tfirst_c=tfirst tstop_c=tstop

.control
set num_threads=1
save v(vdd) v(xdut.pre_p) v(xdut.pre_n) v(xdut.vset) v(xdut.lat) v(xdut.dp) v(xdut.dn)
save v(xdut.xpreamp.c1) v(xdut.xpreamp.c2) v(xdut.xpreamp.e2) v(xdut.xpreamp.b1) v(xdut.xpreamp.b2) v(xdut.xpreamp.nq)
save v(xdut.xpreamp.rl1) v(xdut.xpreamp.rl2)
save v(xdut.xpreamp.vcas)
.include ../build/stress/stress_save.inc
set worst = 0
set vce_worst = 0
set vbe_worst = -10
set vcas_worst = 0
set missed = 0
let half = vdd_c / 2
let both = 1.5 * vdd_c
set half = $&half
set both = $&both
foreach start 1 2
  if $start = 2
    alter voff dc = 0
  end
  tran 0.2n $&tstop_c 0 0.5n uic
.include cm_error.inc
  set worst = $&worst
  echo start $start: worst common-mode error $worst V

  * every npn from t = 0 on, the overload included
.include npn_vce.inc
  let vcas_top = vecmax(v(xdut.xpreamp.vcas))
  echo start $start: largest npn Vce $&vce_top V, reverse Vbe $&vbe_top V, vcas $&vcas_top V
  if vce_top > $vce_worst
    set vce_worst = $&vce_top
  end
  if vbe_top > $vbe_worst
    set vbe_worst = $&vbe_top
  end
  if vcas_top > $vcas_worst
    set vcas_worst = $&vcas_top
  end

  * device stress from the end of the supply ramp
  let stress_from = 100n
.include ../build/stress/stress_measure.inc
  destroy all
end
if $missed > 0
  echo Error: in some cycle lat did not rise or the latch did not decide, so no common-mode figure is given
else
  let cm_error_mv = 1000 * $worst
  print cm_error_mv
end
let vce_max_v = $vce_worst
let vbe_reverse_max_v = $vbe_worst
let vcas_max_v = $vcas_worst
print vce_max_v vbe_reverse_max_v vcas_max_v
.include stress_figures.inc
rusage time
.endc
.end
