* preamp loaded by the strongarm, as in the top cell, with the CM loop broken at pgate
vdd vdd 0 {vdd}
iib vdd ibias 10u
vip ip 0 dc {vcm} ac 0.5
vin in 0 dc {vcm} ac -0.5
rip ip inp 1k
rin in inn 1k

* preamp switch states: decision phase (eq, ref open, smp closed) unless altered
* the strongarm stays in reset (lat low), which keeps the op away from its metastable point
veq eq 0 0
veqb eq_b 0 {vdd}
vref ref 0 0
vrefb ref_b 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smp_b 0 0
vlat lat 0 0

xpre vdd 0 inp inn ibias pre_p pre_n pgate cmfb vset eq eq_b ref ref_b smp smp_b preamp
xlatch vdd 0 pre_p pre_n lat dp dn strongarm
cw_pre_p pre_p 0 3f
cw_pre_n pre_n 0 3f
cw_cmfb cmfb 0 2f
cw_lat lat 0 4f

* Tian probe from the driver (cmfb) to the load gates (pgate)
vz pgate cmfb dc 0 ac 0
iz 0 pgate dc 0 ac 0

* the capacitor-only cmfb node gets its DC level through 1e11 H, which is open above 1 kHz.
* The level is found in the operating point by a bench servo on the output common mode, since
* 1 mV on cmfb moves the outputs by more than a volt and a lone op away from the level can fail.
bcmsense cmsense 0 v = (v(pre_p) + v(pre_n)) / 2 - v(vset)
vcmfb cmfb_set 0 dc {vdd - 1}
eservo cmfb_dc cmfb_set cmsense 0 1000
lcmfb cmfb_dc cmfb 1e11

* straight to gmin stepping: the plain Newton start fails at slow_cold (ss, -40 C)
.option noopiter
.csparam vdd_c=vdd
