sorrel_trip common-mode loop phase margin, both switch states
.param vdd=3.3 vcm=1.05
.include preamp_bias.inc

.control
set num_threads=1
set pm_worst = 1000
set void = 0
foreach state 1 2
  if $state = 2
    alter veq dc = $&vdd_c
    alter veqb dc = 0
    alter vref dc = $&vdd_c
    alter vrefb dc = 0
    alter vsmp dc = 0
    alter vsmpb dc = $&vdd_c
  end
.include preamp_bias_search.inc
  if $swing > 50m
    set void = 1
  end
  if abs($cm_error) > 10m
    set void = 1
  end

  * voltage injection, then current injection
  alter vip ac = 0
  alter vin ac = 0
  alter vz ac = 1
  alter iz ac = 0
  ac dec 20 1k 10g
  let tv = -v(cmfb) / v(pgate)
  set tvplot = $curplot
  alter vz ac = 0
  alter iz ac = 1
  ac dec 20 1k 10g
  let ti = i(vz) / (1 - i(vz))
  let loop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  alter iz ac = 0

  * phase from 0 deg at 1 kHz for negative feedback, from -180 deg for positive
  let phase = cph(loop) * 180 / pi
  let start = phase[0] - 360 * floor((phase[0] + 270) / 360)
  let phase = phase - phase[0] + start
  let gain_db = db(loop)
  meas ac f_unity when gain_db=0 cross=last
  set f_unity = $&f_unity
  meas ac phase_unity find phase at=$f_unity
  let pm = 180 + phase_unity
  let gain_low = gain_db[0]
  echo switch state $state: loop gain $&gain_low dB at 1 kHz, unity at $f_unity Hz, phase margin $&pm deg
  if pm < $pm_worst
    set pm_worst = $&pm
  end
  destroy all
end
if $void > 0
  echo Error: the operating point is not the one the loop holds
else
  let phase_margin_deg = $pm_worst
  print phase_margin_deg
end
rusage time
.endc
.end
