* .noise estimate at the output levels that cm_powerup allows (vset and 50 mV either side), the worst
set noise_worst = 0
set void = 0
foreach target -50m 0 50m
  alter vcmtarget dc = $target
.include preamp_bias_search.inc
  if $swing > 50m
    echo Error: an output is $&swing_mv mV from its target at the operating point
    set void = 1
  end
  ac dec 10 10k 1g
  let gain = mag(v(pre_p) - v(pre_n))
  let gain_low = gain[0]
  set gain_low = $&gain_low
  noise v(pre_p, pre_n) vip dec 20 10k 1g
  setplot noise2
  let input_here = onoise_total / $gain_low * 1e6
  echo level $target: gain at 10 kHz $gain_low, output noise 10 kHz to 1 GHz $&onoise_total V rms, $&input_here uV at the input
  if input_here > $noise_worst
    set noise_worst = $&input_here
  end
  destroy all
end
if $void = 0
  let input_uv = $noise_worst
  print input_uv
end
