sorrel_trip input pair and npn tail saturation at the trip point, decision-phase operating point
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.include preamp_bias.inc
.include strongarm_load.inc

* a replica of each input pmos at the pair's own source and gate, its drain at ground, gives the
* saturation voltage (PSP's vdss) at the pair's gate-source voltage (design review T16)
ecs1 rcs1 0 xpre.cs1 0 1
xr1 0 inp rcs1 rcs1 sg13_hv_pmos w=40u l=1u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xr2 0 inn rcs1 rcs1 sg13_hv_pmos w=40u l=1u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* a replica of the npn tail at its gate voltage, its drain swept after the op: saturation is where its
* output conductance falls within twice its value at 1 V, as in the ramp bench. Its gate follows nbias and
* its drain starts at 0 V in the op too, so the sweep's first op solves the very circuit that the search
* solved last: from a new start the op failed at tt, 12 uA, vcm 0.7 V in the output-clamp npn.
egrep grep 0 xpre.nbias 0 1
vdrep drep 0 dc 0
xtrep drep grep 0 0 sg13_hv_nmos w=400u l=1u ng=20 m=1 as=82p ad=76p ps=448u pd=408u

.control
set num_threads=1
* inputs equal: the trip point of a comparator without mismatch, outputs at vset
alter vcmtarget dc = 0
.include preamp_bias_search.inc
let vsd1 = v(xpre.cs1) - v(xpre.b1)
let vsd2 = v(xpre.cs1) - v(xpre.b2)
let vdss1 = @n.xr1.nsg13_hv_pmos[vdss]
let vdss2 = @n.xr2.nsg13_hv_pmos[vdss]
echo M1: Vsd $&vsd1 V against vdss $&vdss1 V; M2: Vsd $&vsd2 V against vdss $&vdss2 V
let e2 = v(xpre.e2)
echo tail drain e2 at $&e2 V
let margin_mv = (vsd1 - vdss1) * 1e3
if (vsd2 - vdss2) * 1e3 < margin_mv
  let margin_mv = (vsd2 - vdss2) * 1e3
end
let vsg = v(xpre.cs1) - v(inp)
if $swing > 50m
  echo Error: an output is $&swing_mv mV from vset at the operating point
else
  if vsg < 0.2
    echo Error: the pair's source cs1 is $&vsg V above its gates: no pair conducts there
  else
    if vdss1 <= 0 | vdss2 <= 0
      echo Error: the replica gave no saturation voltage
    else
      print margin_mv
    end
  end
end

* tail: the sweep reruns the op at every point, so it comes last
let tail_vds = v(xpre.e2)
set tail_vds = $&tail_vds
dc vdrep 0 1 5m
let current = -i(vdrep)
let drain = v(drep)
let last = length(drain) - 1
let gds_limit = 2 * (current[last] - current[last - 20]) / (drain[last] - drain[last - 20])
let tail_vdsat = 0
let j = last - 2
while j >= 0
  let gds_j = (current[j + 1] - current[j]) / (drain[j + 1] - drain[j])
  if gds_j > gds_limit
    let tail_vdsat = drain[j + 1]
    break
  end
  let j = j - 1
end
echo tail drain at $tail_vds V, saturation by output conductance at $&tail_vdsat V
if tail_vdsat <= 0
  echo Error: the tail replica gave no saturation voltage
else
  let tail_margin_mv = ($tail_vds - tail_vdsat) * 1e3
  print tail_margin_mv
end
rusage time
.endc
.end
