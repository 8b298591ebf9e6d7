* loop gain from a Tian probe: tv in plot $tvplot (voltage injection), ti in the current plot (current injection).
* Sets pm_here (the worst phase margin over every unity-gain crossing) and gm_here (the worst gain margin
* over every -180 deg crossing below unity gain), and leaves either at 1000 when it has no crossing.
let loop = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)

* phase from 0 deg at the lowest frequency for negative feedback, from -180 deg for positive
let phase = cph(loop) * 180 / pi
let start = phase[0] - 360 * floor((phase[0] + 270) / 360)
let phase = phase - phase[0] + start
let gain_db = db(loop)
let freq = real(frequency)

let pm_here = 1000
let gm_here = 1000
let f_here = 0
let j = 1
while j < length(gain_db)
  if gain_db[j - 1] * gain_db[j] <= 0
    let a = gain_db[j - 1] / (gain_db[j - 1] - gain_db[j])
    let margin = 180 + phase[j - 1] + a * (phase[j] - phase[j - 1])
    if margin < pm_here
      let pm_here = margin
      let f_here = freq[j - 1] + a * (freq[j] - freq[j - 1])
    end
  end
  if (phase[j - 1] + 180) * (phase[j] + 180) <= 0
    let a = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
    let g = gain_db[j - 1] + a * (gain_db[j] - gain_db[j - 1])
    if g < 0
      if -g < gm_here
        let gm_here = -g
      end
    else
      let gm_here = 0
    end
  end
  let j = j + 1
end
set pm_here = $&pm_here
set gm_here = $&gm_here
