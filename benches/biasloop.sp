sorrel_trip bias loop phase margin: the mirrors' gate follower, broken at bgate
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.include preamp_bias.inc
.include strongarm_load.inc

* Tian probe from the driver (bdrv) to the follower's gate (bgate): vbgate and this source
ibgate 0 bgate dc 0 ac 0

.control
set num_threads=1
.include preamp_bias_search.inc
if $swing > 50m
  echo Error: an output is $&swing_mv mV from vset at the operating point
else

  * the pin's capacitance moves the margin, not always the same way, so every value is run
  set worst = 1000
  set worst_cpin = 0
  set worst_gain_margin = 1000
  foreach cpin_value 0 0.1p 0.2p 0.5p 1p
    alter cib = $cpin_value

    * voltage injection, then current injection
    alter vip ac = 0
    alter vin ac = 0
    alter ibgate ac = 0
    alter vbgate ac = 1
    ac dec 40 1k 10g
    let tv = -v(bdrv) / v(bgate)
    set tvplot = $curplot
    alter vbgate ac = 0
    alter ibgate ac = 1
    ac dec 40 1k 10g
    let ti = i(vbgate) / (1 - i(vbgate))
.include loop_gain.inc
    let gain_low = gain_db[0]
    echo pin $cpin_value F: loop gain $&gain_low dB at 1 kHz, margin $pm_here deg at $&f_here Hz, gain margin $gm_here dB
    if $pm_here < $worst
      set worst = $pm_here
      set worst_cpin = $cpin_value
    end
    if $gm_here < $worst_gain_margin
      set worst_gain_margin = $gm_here
    end
  end
  if $worst > 999
    echo Error: the bias loop has no unity-gain crossing
  else
    echo worst at a pin capacitance of $worst_cpin F
    let phase_margin_deg = $worst
    print phase_margin_deg
    if $worst_gain_margin < 999
      let gain_margin_db = $worst_gain_margin
      print gain_margin_db
    else
      echo no -180 deg crossing below unity gain, so no gain margin to print
    end
  end
end
rusage time
.endc
.end
