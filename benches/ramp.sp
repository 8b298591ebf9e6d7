sorrel_trip ramp: -20 to +20 mV over 50 decisions, npn Vce and tail margin
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
* 50 decisions, 0.82 mV apart, 26 of them beyond 10 mV; 100 took twice the CPU time
.param decisions=50
.param tclk=40n tfirst=120n tramp0='tfirst+10*tclk' tramp1='tramp0+(decisions-1)*tclk'

* supply ramp, bias and clock
vdd vdd 0 pwl(0 0 100n {vdd})
.include bias_source.inc
vclk clksrc 0 pulse(0 {vdd} {tfirst-0.1n} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clksrc clk 50

* differential ramp around vcm, 1 kohm source each side
vip ip 0 pwl(0 {vcm-10m} {tramp0} {vcm-10m} {tramp1} {vcm+10m})
vin in 0 pwl(0 {vcm+10m} {tramp0} {vcm+10m} {tramp1} {vcm-10m})
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

* two replicas of the preamp tail, drains swept 0 to 1 V and 1 to 0 V through the ramp, so that the mean
* of their currents at one drain voltage holds no drain capacitance current. Their gates are held at the
* tail's own gate voltage averaged over the two cycles before the ramp, because a copy that follows the
* gate carries its clock ripple, whose current swamps the output conductance.
vgrep grep 0 dc 0
vdrep drep 0 pwl(0 0 {tramp0} 0 {tramp1} 1)
xtrep drep grep 0 0 sg13_hv_nmos w=400u l=1u ng=20 m=1 as=82p ad=76p ps=448u pd=408u
vdrev drev 0 pwl(0 1 {tramp0} 1 {tramp1} 0)
xtrev drev grep 0 0 sg13_hv_nmos w=400u l=1u ng=20 m=1 as=82p ad=76p ps=448u pd=408u
.csparam tramp0_c=tramp0 tramp1_c=tramp1 last_c='10 + decisions'

.csparam tfirst_c=tfirst tclk_c=tclk vdd_c=vdd tstop_c='tramp1 + 20n'

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) v(drep) i(vdrep) i(vdrev) v(xdut.xpreamp.e2) v(xdut.xpreamp.c1) v(xdut.xpreamp.c2) v(xdut.xpreamp.b1) v(xdut.xpreamp.b2) v(xdut.xpreamp.nq)
save v(xdut.xpreamp.rl1) v(xdut.xpreamp.rl2)
save v(xdut.xpreamp.nbias) v(xdut.lat) v(xdut.dp) v(xdut.dn)
let t_hold = tramp0_c - 20n
set t_hold = $&t_hold
stop when time > $t_hold
tran 0.5n $&tstop_c 0 1n uic
let t_gate = t_hold - 2 * tclk_c
meas tran tail_gate avg v(xdut.xpreamp.nbias) from=$&t_gate to=$t_hold
alter vgrep dc = tail_gate
delete all
resume

* decisions: read 18 ns after each rising edge, on the input at that edge. The strongArm must decide
* in each: dp and dn high as lat rises, one of them low before the clock falls.
let vd = v(inp) - v(inn)
let dec = v(outp) - v(outn)
let half = vdd_c / 2
let errors = 0
let missed = 0
let k = 11
while k <= last_c
  let tk = tfirst_c + (k - 1) * tclk_c
  let tr = tk + 18n
  let t1 = tk + tclk_c / 2 - 1n
  let lat_up = 0
  meas tran lat_up when v(xdut.lat)=$&half rise=1 from=$&tk to=$&t1
  meas tran dp_lat find v(xdut.dp) at=$&lat_up
  meas tran dn_lat find v(xdut.dn) at=$&lat_up
  meas tran dp_end find v(xdut.dp) at=$&t1
  meas tran dn_end find v(xdut.dn) at=$&t1
  if lat_up < tk
    echo Error: cycle $&k: lat did not rise
    let missed = missed + 1
  else
    if dp_lat < half | dn_lat < half | abs(dp_end - dn_end) < half
      echo Error: cycle $&k: no strongArm decision after lat rose. dp went from $&dp_lat V to $&dp_end V and dn from $&dn_lat V to $&dn_end V
      let missed = missed + 1
    end
  end
  set tk = $&tk
  set tr = $&tr
  meas tran vd_k find vd at=$tk
  meas tran dec_k find dec at=$tr
  let vd_mv = vd_k * 1e3
  echo decision $&k: input $&vd_mv mV, outp - outn $&dec_k V
  if abs(vd_k) > 10m
    if dec_k * vd_k < 0
      let errors = errors + 1
    else
      if abs(dec_k) < 1.5
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end
if missed = 0
  print errors
end

* npn collector-emitter voltages and the tail drain through whole cycles, from cycle 10 on
let t10 = tfirst_c + 8 * tclk_c + 20n
set t10 = $&t10
set tend = $&tstop_c
let vce1 = v(xdut.xpreamp.c1) - v(xdut.xpreamp.e2)
let vce2 = v(xdut.xpreamp.c2) - v(xdut.xpreamp.e2)
let vcek1 = v(xdut.xpreamp.rl2) - v(xdut.xpreamp.b1)
let vcek2 = v(xdut.xpreamp.rl1) - v(xdut.xpreamp.b2)
let vceo = abs(v(xdut.pre_p) - v(xdut.pre_n))
let vcer = v(xdut.xpreamp.nq)
let vce_max_v = 0
foreach vce vce1 vce2 vcek1 vcek2 vceo vcer
  meas tran vce_top max $vce from=$t10 to=$tend
  if vce_top > vce_max_v
    let vce_max_v = vce_top
  end
end
print vce_max_v
meas tran tail_vds_min min v(xdut.xpreamp.e2) from=$t10 to=$tend
let tail_vds_min_mv = tail_vds_min * 1000
print tail_vds_min_mv

* tail saturation voltage: the replica's drain voltage above which its output conductance stays within
* twice its value at 1 V, taken as its mean from 0.9 to 1 V, since one slice's step is a few parts in 1e4. The conductance comes from the mean current of 5 mV slices of the two sweeps,
* which averages out the integrator's noise on the drain capacitance current at short time steps.
let slices = 200
let slice_v = 1 / slices
let slice_t = (tramp1_c - tramp0_c) / slices
let current = vector(slices) * 0
let j = 0
while j < slices
  let ta = tramp0_c + j * slice_t
  let tb = ta + slice_t
  meas tran slice_i avg i(vdrep) from=$&ta to=$&tb
  meas tran slice_r avg i(vdrev) from=$&ta to=$&tb
  let current[j] = current[j] - slice_i / 2
  let current[slices - 1 - j] = current[slices - 1 - j] - slice_r / 2
  let j = j + 1
end
let gds = vector(slices - 1)
let j = 0
while j < slices - 1
  let gds[j] = (current[j + 1] - current[j]) / slice_v
  let j = j + 1
end
let gds_limit = 2 * (current[slices - 1] - current[slices - 21]) / (20 * slice_v)
let tail_vdsat = 0
let j = slices - 3
while j >= 0
  if gds[j] > gds_limit
    let tail_vdsat = (j + 1 + (gds[j] - gds_limit) / (gds[j] - gds[j + 1])) * slice_v
    break
  end
  let j = j - 1
end
let tail_margin_mv = (tail_vds_min - tail_vdsat) * 1000
print tail_margin_mv
rusage time
.endc
.end
