* operating point with the servo, voided by the caller if it is not the one the loop holds
op
let cm = v(cmsense)
let swing = abs(v(pre_p) - v(vset) - v(cmtarget))
if abs(v(pre_n) - v(vset) - v(cmtarget)) > swing
  let swing = abs(v(pre_n) - v(vset) - v(cmtarget))
end
set cm_error = $&cm
set swing = $&swing
let level = v(cmfb_dc)
let cm_error_mv = $cm_error * 1e3
let swing_mv = $swing * 1e3
echo cmfb at $&level V: output common mode $&cm_error_mv mV from its target, largest output $&swing_mv mV from it
