sorrel_trip input-referred noise, .noise estimate of the preamp in the decision phase
.param vdd=3.3 vcm=1.05
.include preamp_bias.inc

.control
set num_threads=1
.include preamp_bias_search.inc
if $swing > 50m
  echo Error: an output is $&swing_mv mV from vset at the operating point
else
  ac dec 10 10k 1g
  let gain = mag(v(pre_p) - v(pre_n))
  let gain_low = gain[0]
  set gain_low = $&gain_low
  noise v(pre_p, pre_n) vip dec 20 10k 1g
  setplot noise2
  let input_uv = onoise_total / $gain_low * 1e6
  echo gain at 10 kHz $gain_low, output noise 10 kHz to 1 GHz $&onoise_total V rms
  print input_uv
end
rusage time
.endc
.end
