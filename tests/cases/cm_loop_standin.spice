* behavioural stand-in for the preamp's common-mode loop, for the cmloop bench test
* pgate drives a transconductance gm into ro and co at the output common mode, a second pole
* (r2, c2) follows, and c1 on each output senses it onto cmfb. cg loads the load gates.
* The transconductance is 1.5 gm while the boost input (ref or smp, chosen by boost_ref) is high.
* For the noise bench, the outputs also carry a_diff times the input through a noiseless 10 MHz pole,
* and plus and minus the voltage on a noisy noise_r across noise_c.
* For the pair bench, the input pair's source and drains (cs1, b1, b2) and the tail's drain (e2) and gate
* (nbias) sit at fixed levels. The bias pin reaches the bias loop's driver through rpin, which by default
* leaves the pin out of the loop.

.subckt preamp vdd vss inp inn ibias outp outn pgate cmfb vset eq eq_b ref ref_b smp smp_b bgate bdrv
+ gm=0.5m ro=10meg co=150f r2=10k c2=159.15f c1=100f cg=600f boost_ref=1
+ a_diff=0 noise_r=1 noise_c=1.5915p cs1=1.8 b1=1.2 b2=1.2 e2=0.4 rpin=1e12
vvset vset vss 2.35
vlevel level vss 2.0
bload oc vset i = {gm} * (1 + 0.5 * ({boost_ref} > 0.5 ? v(ref, vss) : v(smp, vss)) / {vdd}) * (v(pgate, vss) - v(level, vss))
rout oc vset {ro}
cout oc vss {co}
epole pole_in vss oc vss 1
rpole pole_in pole {r2}
cpole pole vss {c2}
ediff difference vss inp inn {a_diff}
rdiff difference filtered 1k noisy=0
cdiff filtered vss 15.915p
rnoise noisy vss {noise_r}
cnoise noisy vss {noise_c}
boutp outp vss v = v(pole, vss) + 0.5 * v(filtered, vss) + v(noisy, vss)
boutn outn vss v = v(pole, vss) - 0.5 * v(filtered, vss) - v(noisy, vss)
c1a outp cmfb {c1}
c1b outn cmfb {c1}
cgate pgate vdd {cg}
rbias bdrv vss 50k
rpin ibias bdrv {rpin}
xbias bdrv bgate vss bias_loop
vcs1 cs1 vss {cs1}
vb1 b1 vss {b1}
vb2 b2 vss {b2}
ve2 e2 vss {e2}
vnbias nbias vss 0.65
.ends preamp

* the bias loop: none here; the biasloop test puts a known transfer function in its place
.subckt bias_loop bdrv bgate vss
.ends bias_loop

.subckt strongarm vdd vss inp inn clk dp dn
cinp inp vss 5f
cinn inn vss 5f
rdp dp vdd 1k
rdn dn vdd 1k
* while clk is high, dn is pulled to ground: the latch stands decided, as in the bench's state 3
bpull dn vss i = v(clk, vss) / {vdd} * 3m
.ends strongarm
