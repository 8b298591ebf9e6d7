sorrel_trip bias loop phase margin: the mirrors' gate follower, broken at bgate
.param vdd=3.3 vcm=1.05
.include preamp_bias.inc
.include strongarm_load.inc

* Tian probe from the driver (ibias) to the follower's gate (bgate): vbgate and this source
ibgate 0 bgate dc 0 ac 0

.control
set num_threads=1
.include preamp_bias_search.inc
if $swing > 50m
  echo Error: an output is $&swing_mv mV from vset at the operating point
else

  * voltage injection, then current injection
  alter vip ac = 0
  alter vin ac = 0
  alter vbgate ac = 1
  ac dec 40 1k 10g
  let tv = -v(ibias) / v(bgate)
  set tvplot = $curplot
  alter vbgate ac = 0
  alter ibgate ac = 1
  ac dec 40 1k 10g
  let ti = i(vbgate) / (1 - i(vbgate))
.include loop_gain.inc
  let gain_low = gain_db[0]
  echo loop gain $&gain_low dB at 1 kHz, worst unity crossing at $&f_here Hz
  if $pm_here > 999
    echo Error: the bias loop has no unity-gain crossing
  else
    let phase_margin_deg = $pm_here
    print phase_margin_deg
    if $gm_here < 999
      let gain_margin_db = $gm_here
      print gain_margin_db
    else
      echo no -180 deg crossing below unity gain, so no gain margin to print
    end
  end
end
rusage time
.endc
.end
