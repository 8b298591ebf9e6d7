sorrel_trip common-mode loop phase and gain margin, three switch states, three output levels
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.include preamp_bias.inc
.include strongarm_load.inc

* 10 kohm from dp decides the latch in state 3, where a lone op would find its metastable point
rdecide dp 0 1e12

.control
set num_threads=1
set pm_worst = 1000
set gm_worst = 1000
set void = 0

* states: decision phase with lat low, reset phase, decision phase with the latch decided
foreach state 1 2 3
  if $state = 2
    alter veq dc = $&vdd_c
    alter veqb dc = 0
    alter vref dc = $&vdd_c
    alter vrefb dc = 0
    alter vsmp dc = 0
    alter vsmpb dc = $&vdd_c
  end
  if $state = 3
    alter veq dc = 0
    alter veqb dc = $&vdd_c
    alter vref dc = 0
    alter vrefb dc = $&vdd_c
    alter vsmp dc = $&vdd_c
    alter vsmpb dc = 0
    alter vlat dc = $&vdd_c
    alter rdecide = 10k
  end

  * the loop wherever cm_powerup lets it settle: at vset and 50 mV either side
  foreach target -50m 0 50m
    alter vcmtarget dc = $target
.include preamp_bias_search.inc
    if $swing > 50m
      set void = 1
    end
    if abs($cm_error) > 10m
      set void = 1
    end
    if $state = 3
      let latch_apart = abs(v(dp) - v(dn))
      if latch_apart < 0.5 * vdd_c
        echo Error: the latch is not decided in state 3
        set void = 1
      end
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
    alter iz ac = 0
.include loop_gain.inc
    let gain_low = gain_db[0]
    echo state $state, level $target: loop gain $&gain_low dB at 1 kHz, phase margin $pm_here deg at $&f_here Hz, gain margin $gm_here dB
    if $pm_here < $pm_worst
      set pm_worst = $pm_here
    end
    if $gm_here < $gm_worst
      set gm_worst = $gm_here
    end
    destroy all
  end
end
if $void > 0
  echo Error: the operating point is not the one the loop holds
else
  if $pm_worst > 999
    echo Error: the loop has no unity-gain crossing
  else
    let phase_margin_deg = $pm_worst
    print phase_margin_deg
    if $gm_worst < 999
      let gain_margin_db = $gm_worst
      print gain_margin_db
    else
      echo no -180 deg crossing below unity gain, so no gain margin to print
    end
  end
end
rusage time
.endc
.end
