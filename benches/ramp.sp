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

* replica of the preamp tail (MT) for its saturation voltage, driven at the tail's own gate voltage
vgrep grep 0 0.7
vdrep drep 0 1
xtrep drep grep 0 0 sg13_hv_nmos w=400u l=4u ng=20 m=1

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) v(xdut.xpreamp.ibias) v(xdut.xpreamp.e2) v(xdut.xpreamp.c1) v(xdut.xpreamp.c2) v(xdut.xpreamp.b1) v(xdut.xpreamp.b2) v(xdut.xpreamp.nq)
tran 0.1n 4500n uic
linearize
let step = time[1] - time[0]
let tfirst = 120n
let tclk = 40n

* decisions: read 18 ns after each rising edge, on the input at that edge
let errors = 0
let k = 11
while k <= 110
  let tk = tfirst + (k - 1) * tclk
  let now = floor(tk / step)
  let later = floor((tk + 18n) / step)
  let vd = v(inp)[now] - v(inn)[now]
  let dec = v(outp)[later] - v(outn)[later]
  if abs(vd) > 10m
    if dec * vd < 0
      let errors = errors + 1
    else
      if abs(dec) < 1.5
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end
print errors

* npn collector-emitter voltages and tail drain through whole cycles, from cycle 10
let first = floor((tfirst + 9 * tclk - 20n) / step)
let last = length(time) - 1
let vce1 = v(xdut.xpreamp.c1)[first,last] - v(xdut.xpreamp.e2)[first,last]
let vce2 = v(xdut.xpreamp.c2)[first,last] - v(xdut.xpreamp.e2)[first,last]
let vceb = abs(v(xdut.xpreamp.b1)[first,last] - v(xdut.xpreamp.b2)[first,last])
let vceo = abs(v(xdut.pre_p)[first,last] - v(xdut.pre_n)[first,last])
let vcer = v(xdut.xpreamp.nq)[first,last]
let vce_max_v = vecmax(vce1)
if vecmax(vce2) > vce_max_v
  let vce_max_v = vecmax(vce2)
end
if vecmax(vceb) > vce_max_v
  let vce_max_v = vecmax(vceb)
end
if vecmax(vceo) > vce_max_v
  let vce_max_v = vecmax(vceo)
end
if vecmax(vcer) > vce_max_v
  let vce_max_v = vecmax(vcer)
end
print vce_max_v
let tail_vds_min = vecmin(v(xdut.xpreamp.e2)[first,last])
let tail_vg = mean(v(xdut.xpreamp.ibias)[first,last])
set vds_min = $&tail_vds_min
set vg = $&tail_vg

* tail saturation voltage: drain voltage at 95 % of the current at 1 V
alter vgrep dc = $vg
dc vdrep 0 1 1m
let id = -i(vdrep)
let i95 = 0.95 * id[length(id) - 1]
meas dc tail_vdsat when id=i95
let tail_margin_mv = ($vds_min - tail_vdsat) * 1000
print tail_margin_mv
.endc
.end
