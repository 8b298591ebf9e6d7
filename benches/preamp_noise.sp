sorrel_trip preamp alone, input-referred noise, .noise estimate in the decision phase
* ngspice runs a noise analysis on its sparse solver only, whatever the configuration chose
.option sparse
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.include preamp_bias.inc

* the strongarm's input pair and tail as kit devices, in reset: drains precharged to vdd, tail off
xm1 vdd pre_p tail 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 vdd pre_n tail 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt tail 0 0 0 sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.control
set num_threads=1
.include noise_estimate.inc
rusage time
.endc
.end
