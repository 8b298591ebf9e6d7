sorrel_trip model parameters: preamp gain, pole, output resistance and noise, loaded by the strongarm
* ngspice runs a noise analysis on its sparse solver only, whatever the configuration chose
.option sparse
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.include preamp_bias.inc
.include strongarm_load.inc

* differential test current into the outputs
iout_p 0 pre_p dc 0 ac 0
iout_n 0 pre_n dc 0 ac 0

.control
set num_threads=1
set void = 0

* decision phase at vset: gain, output impedance, noise
alter vcmtarget dc = 0
.include preamp_bias_search.inc
if $swing > 50m
  echo Error: an output is $&swing_mv mV from vset at the decision-phase operating point
  set void = 1
end
let pre_cm = (v(pre_p) + v(pre_n)) / 2
print pre_cm

ac dec 20 10k 10g
let gain = mag(v(pre_p) - v(pre_n))
wrdata gain_decision.txt gain

alter vip ac = 0
alter vin ac = 0
alter iout_p ac = 0.5
alter iout_n ac = -0.5
ac dec 20 10k 10g
let zout = mag(v(pre_p) - v(pre_n))
wrdata zout_decision.txt zout

alter vip ac = 0.5
alter vin ac = -0.5
alter iout_p ac = 0
alter iout_n ac = 0
noise v(pre_p, pre_n) vip dec 20 10k 10g
let onoise_total_uv = onoise_total * 1e6
print onoise_total_uv
setplot previous
wrdata onoise_decision.txt onoise_spectrum
destroy all

* reset phase: eq and ref closed, smp open
alter veq dc = $&vdd_c
alter veqb dc = 0
alter vref dc = $&vdd_c
alter vrefb dc = 0
alter vsmp dc = 0
alter vsmpb dc = $&vdd_c
.include preamp_bias_search.inc
if $swing > 50m
  echo Error: an output is $&swing_mv mV from vset at the reset-phase operating point
  set void = 1
end
ac dec 20 10k 10g
let gain = mag(v(pre_p) - v(pre_n))
wrdata gain_reset.txt gain

if $void = 0
  echo preamp runs complete
end
rusage time
.endc
.end
