* behavioural stand-in for the strongarm and the SR latch, for the model's latch bench test
* From lat at vdd/2 the winning side falls after t0 + tau ln(1.65 / |inp - inn|), in ns, through 2 kohm
* into 10 fF, so dp and dn are vdd/2 apart 2k x 10f x ln 2 later. swap turns the decision round.
* The SR latch follows the first strongarm output below vdd/2 through 1 kohm and 0.2 pF, so its outputs
* cross vdd/2 0.2n x ln 2 after that.

.subckt strongarm vdd vss inp inn clk dp dn t0=0.1 tau=0.05 swap=0
bramp vss ramp i = v(clk, vss) > {vdd / 2} ? 1m : -v(ramp, vss) / 1k
cramp ramp vss 1p
btrigger fire vss v = v(clk, vss) > {vdd / 2} && v(ramp, vss) > {t0} + {tau} * ln(1.65 / max(abs(v(inp, inn)), 1u)) ? 1 : 0
bwin win vss v = ({swap} > 0.5 ? -1 : 1) * v(inp, inn) > 0 ? 1 : 0
bdp dp_t vss v = {vdd} * (1 - v(fire, vss) * v(win, vss))
bdn dn_t vss v = {vdd} * (1 - v(fire, vss) * (1 - v(win, vss)))
rdp dp_t dp 2k
rdn dn_t dn 2k
cdp dp vss 10f
cdn dn vss 10f
.ends strongarm

.subckt srlatch vdd vss dp dn outp outn
bstate q_t vss v = v(dp, vss) < {vdd / 2} ? {vdd} : (v(dn, vss) < {vdd / 2} ? 0 : (v(q, vss) > {vdd / 2} ? {vdd} : 0))
rq q_t q 1k
cq q vss 0.2p
boutp outp vss v = v(q, vss)
boutn outn vss v = {vdd} - v(q, vss)
.ends srlatch
