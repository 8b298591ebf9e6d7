sorrel_trip pattern: output common mode and npn Vce while the input alternates between full scale and small values
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.param vlow=0.7 vhigh=1.4
.param tramp=1u tclk=40n tfirst='tramp + 20n' tstop='tfirst + 100 * tclk'

* the datasheet's fastest supply ramp, and the first clock edge 20 ns after it
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vclk clksrc 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clksrc clk 50

* bias current from a cascoded pmos mirror on vdd, which needs 0.3 V across it and gives nothing while vdd is
* below the pin, so the bias network starts only as the supply rises
bib vdd ibias i = {ibias_ua * 1u} * max(min(v(vdd, ibias) / 0.3, 1), 0) * (2 - max(min(v(vdd, ibias) / 0.3, 1), 0))
rib vdd ibias 20meg
cib ibias 0 {cpin}

* decisions 1 to 6 at +-20 mV, then eight repeated: inp 0.7 V and inn 1.4 V, +5 mV, inp 1.4 V and inn 0.7 V,
* -5 mV, -100 mV, +5 mV, +100 mV, -5 mV; each input is set at the start of the reset phase before its decision
* (the last point before the repeat takes the value that the repeat ends on)
.param c0='tfirst - 20n' e=0.2n
.param up='vcm + 2.5m' down='vcm - 2.5m' up20='vcm + 10m' down20='vcm - 10m' big_up='vcm + 50m' big_down='vcm - 50m'
vip ip 0 pwl(0 {down20}
+ {c0} {down20} {c0+e} {up20} {c0+tclk} {up20} {c0+tclk+e} {down20} {c0+2*tclk} {down20} {c0+2*tclk+e} {up20}
+ {c0+3*tclk} {up20} {c0+3*tclk+e} {down20} {c0+4*tclk} {down20} {c0+4*tclk+e} {up20} {c0+5*tclk} {up20}
+ {c0+5*tclk+e} {down20} {c0+6*tclk-e} {down20}
+ {c0+6*tclk} {down} {c0+6*tclk+e} {vlow} {c0+7*tclk} {vlow} {c0+7*tclk+e} {up}
+ {c0+8*tclk} {up} {c0+8*tclk+e} {vhigh} {c0+9*tclk} {vhigh} {c0+9*tclk+e} {down}
+ {c0+10*tclk} {down} {c0+10*tclk+e} {big_down} {c0+11*tclk} {big_down} {c0+11*tclk+e} {up}
+ {c0+12*tclk} {up} {c0+12*tclk+e} {big_up} {c0+13*tclk} {big_up} {c0+13*tclk+e} {down}
+ {c0+14*tclk} {down}) r={c0+6*tclk}
vin in 0 pwl(0 {up20}
+ {c0} {up20} {c0+e} {down20} {c0+tclk} {down20} {c0+tclk+e} {up20} {c0+2*tclk} {up20} {c0+2*tclk+e} {down20}
+ {c0+3*tclk} {down20} {c0+3*tclk+e} {up20} {c0+4*tclk} {up20} {c0+4*tclk+e} {down20} {c0+5*tclk} {down20}
+ {c0+5*tclk+e} {up20} {c0+6*tclk-e} {up20}
+ {c0+6*tclk} {up} {c0+6*tclk+e} {vhigh} {c0+7*tclk} {vhigh} {c0+7*tclk+e} {down}
+ {c0+8*tclk} {down} {c0+8*tclk+e} {vlow} {c0+9*tclk} {vlow} {c0+9*tclk+e} {up}
+ {c0+10*tclk} {up} {c0+10*tclk+e} {big_up} {c0+11*tclk} {big_up} {c0+11*tclk+e} {down}
+ {c0+12*tclk} {down} {c0+12*tclk+e} {big_down} {c0+13*tclk} {big_down} {c0+13*tclk+e} {up}
+ {c0+14*tclk} {up}) r={c0+6*tclk}
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

.csparam vdd_c=vdd tclk_c=tclk tfirst_c=tfirst tstop_c=tstop

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.pre_p) v(xdut.pre_n) v(xdut.vset) v(xdut.lat) v(xdut.dp) v(xdut.dn)
save v(xdut.xpreamp.c1) v(xdut.xpreamp.c2) v(xdut.xpreamp.e2) v(xdut.xpreamp.b1) v(xdut.xpreamp.b2) v(xdut.xpreamp.nq)
save v(xdut.xpreamp.rl1) v(xdut.xpreamp.rl2)
let half = vdd_c / 2
let both = 1.5 * vdd_c
set half = $&half
set both = $&both
tran 0.2n $&tstop_c 0 0.5n uic

* every decision from the tenth, read 18 ns after its edge, must follow its input
let vd = v(inp) - v(inn)
let dec = v(outp) - v(outn)
let wrong = 0
let k = 10
while k <= 100
  let tk = tfirst_c + (k - 1) * tclk_c
  let tr = tk + 18n
  meas tran vd_k find vd at=$&tk
  meas tran dec_k find dec at=$&tr
  if dec_k * vd_k < 0 | abs(dec_k) < half
    echo Error: decision $&k on $&vd_k V of input reads $&dec_k V
    let wrong = wrong + 1
  end
  let k = k + 1
end

set worst = 0
set missed = 0
.include cm_error.inc
if $missed > 0 | wrong > 0
  echo Error: in some cycle lat did not rise, the latch did not decide or a decision was wrong, so no common-mode figure is given
else
  let cm_error_mv = 1000 * worst
  print cm_error_mv
end

.include npn_vce.inc
let vce_max_v = vce_top
print vce_max_v
rusage time
.endc
.end
