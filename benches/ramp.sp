sorrel_trip ramp: -20 to +20 mV over 100 decisions, npn Vce and tail margin
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05
.param tclk=40n tfirst=120n tramp0='tfirst+10*tclk' tramp1='tramp0+99*tclk'

* supply ramp, bias and clock
vdd vdd 0 pwl(0 0 100n {vdd})
iib vdd ibias 10u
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

* replica of the preamp tail at the tail's own gate voltage, drain swept 0 to 1 V through the ramp.
* The gate voltage is filtered over 50 ns and then buffered, because a filter on the replica's own
* gate lets its Cgd lift the gate with the drain ramp and reads Vdsat 24 mV low.
egrep gate_copy 0 xdut.xpreamp.nbias 0 1
rgrep gate_copy gate_filtered 10k
cgrep gate_filtered 0 5p
ebuffer grep 0 gate_filtered 0 1
vdrep drep 0 pwl(0 0 {tramp0} 0 {tramp1} 1)
xtrep drep grep 0 0 sg13_hv_nmos w=400u l=4u ng=20 m=1 as=82p ad=76p ps=448u pd=408u
.csparam tramp0_c=tramp0 tramp1_c=tramp1

.csparam tfirst_c=tfirst tclk_c=tclk tstop_c='tramp1 + 20n'

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) v(drep) i(vdrep) v(xdut.xpreamp.e2) v(xdut.xpreamp.c1) v(xdut.xpreamp.c2) v(xdut.xpreamp.b1) v(xdut.xpreamp.b2) v(xdut.xpreamp.nq)
tran 0.5n $&tstop_c 0 1n uic

* decisions: read 18 ns after each rising edge, on the input at that edge
let vd = v(inp) - v(inn)
let dec = v(outp) - v(outn)
let errors = 0
let k = 11
while k <= 110
  let tk = tfirst_c + (k - 1) * tclk_c
  let tr = tk + 18n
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
print errors

* npn collector-emitter voltages and the tail drain through whole cycles, from cycle 10 on
let t10 = tfirst_c + 8 * tclk_c + 20n
set t10 = $&t10
set tend = $&tstop_c
let vce1 = v(xdut.xpreamp.c1) - v(xdut.xpreamp.e2)
let vce2 = v(xdut.xpreamp.c2) - v(xdut.xpreamp.e2)
let vceb = abs(v(xdut.xpreamp.b1) - v(xdut.xpreamp.b2))
let vceo = abs(v(xdut.pre_p) - v(xdut.pre_n))
let vcer = v(xdut.xpreamp.nq)
let vce_max_v = 0
foreach vce vce1 vce2 vceb vceo vcer
  meas tran vce_top max $vce from=$t10 to=$tend
  if vce_top > vce_max_v
    let vce_max_v = vce_top
  end
end
print vce_max_v
meas tran tail_vds_min min v(xdut.xpreamp.e2) from=$t10 to=$tend

* tail saturation voltage: replica drain voltage at 95 % of its current at 1 V
meas tran i_full find i(vdrep) at=$&tramp1_c
let i95 = 0.95 * i_full
set i95 = $&i95
meas tran t95 when i(vdrep)=$i95 cross=1
set t95 = $&t95
meas tran tail_vdsat find v(drep) at=$t95
let tail_margin_mv = (tail_vds_min - tail_vdsat) * 1000
print tail_margin_mv
rusage time
.endc
.end
