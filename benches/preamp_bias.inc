* preamp with its CM loop broken at pgate and its bias loop at bgate; the deck loads pre_p and pre_n
vdd vdd 0 {vdd}
iib vdd ibias {ibias_ua * 1u}
rib vdd ibias 20meg
cib ibias 0 {cpin}
vbgate bgate bdrv dc 0 ac 0
vip ip 0 dc {vcm} ac 0.5
vin in 0 dc {vcm} ac -0.5
rip ip inp 1k
rin in inn 1k

* preamp switch states: decision phase (eq, ref open, smp closed) unless altered
veq eq 0 0
veqb eq_b 0 {vdd}
vref ref 0 0
vrefb ref_b 0 {vdd}
vsmp smp 0 {vdd}
vsmpb smp_b 0 0

xpre vdd 0 inp inn ibias pre_p pre_n pgate cmfb vset eq eq_b ref ref_b smp smp_b bgate bdrv preamp
cw_pre_p pre_p 0 3f
cw_pre_n pre_n 0 3f
cw_cmfb cmfb 0 2f

* Tian probe from the driver (cmfb) to the load gates (pgate)
vz pgate cmfb dc 0 ac 0
iz 0 pgate dc 0 ac 0

* the capacitor-only cmfb node gets its DC level through 1e11 H, which is open above 1 kHz.
* The level is found in the operating point by a bench servo that puts the output common mode at
* vset plus cmtarget, since 1 mV on cmfb moves the outputs by more than a volt and a lone op away
* from the level can fail.
bcmsense cmsense 0 v = (v(pre_p) + v(pre_n)) / 2 - v(vset) - v(cmtarget)
vcmtarget cmtarget 0 dc 0
vcmfb cmfb_set 0 dc {vdd - 1}
eservo cmfb_dc cmfb_set cmsense 0 100
lcmfb cmfb_dc cmfb 1e11

* straight to gmin stepping: the plain Newton start fails at slow_cold (ss, -40 C). The C2 plates float
* between open switches; 1 Gohm from every node to ground gives them a DC level, and the gmin steps of
* the op then converge at every corner and crossing (1e12 and 1e10 ohm did not). It draws 3.6 nA at most,
* a thousandth of the smallest bias current, and from 1 kHz, where the sweeps start, it is above the
* 0.8 Gohm of the two C1 on cmfb. The op converges with ngspice's own gmin, which the transient benches
* raise (the op failed at tt with 1e-11), so the decks set it back.
* The sparse solver, whatever the configuration says: with the pin cascode and the start-up kick, the gmin
* and source steps under KLU stopped on a singular matrix in 3 to 9 of 36 runs of cmloop, biasloop, pair and
* noise over the corners and vcm 0.7, 1.05 and 1.4 V, and in none under the sparse solver.
.option sparse noopiter rshunt=1e9 gmin=1e-12
* the pin, its cascode's gate and the loop node start the gmin steps near their levels
.nodeset v(ibias)=1.7 v(xpre.vcg)=0.9 v(bdrv)=1.4
.csparam vdd_c=vdd
