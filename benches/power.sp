sorrel_trip supply power over 25 decisions, input alternating +-5 mV
.include ../spice/sorrel_trip.spice
.param vdd=3.3 vcm=1.05
.param tclk=40n tfirst=120n
.param tstart='tfirst + 10 * tclk' tstop='tstart + 25 * tclk'
.csparam vdd_c=vdd tstart_c=tstart tstop_c=tstop

* supply ramp, bias from the same supply, clock
vdd vdd 0 pwl(0 0 100n {vdd})
iib vdd ibias 10u
vclk clksrc 0 pulse(0 {vdd} {tfirst - 0.1n} 0.2n 0.2n {tclk / 2 - 0.2n} {tclk})
rclk clksrc clk 50

* +-5 mV, changed at the start of every reset phase
vip ip 0 pulse({vcm - 2.5m} {vcm + 2.5m} {tfirst - 20n} 0.2n 0.2n {tclk - 0.2n} {2 * tclk})
vin in 0 pulse({vcm + 2.5m} {vcm - 2.5m} {tfirst - 20n} 0.2n 0.2n {tclk - 0.2n} {2 * tclk})
rip ip inp 1k
rin in inn 1k

xdut vdd 0 inp inn clk ibias outp outn sorrel_trip
cop outp 0 50f
con outn 0 50f

.control
set num_threads=1
save i(vdd) v(outp) v(outn)
tran 0.5n $&tstop_c 0 0.5n uic
meas tran supply_current avg i(vdd) from=$&tstart_c to=$&tstop_c
let supply_mw = -supply_current * vdd_c * 1e3
print supply_mw
rusage time
.endc
.end
