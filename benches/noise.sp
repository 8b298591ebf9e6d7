sorrel_trip input-referred noise, .noise estimate of the preamp in the decision phase
* ngspice runs a noise analysis on its sparse solver only, whatever the configuration chose
.option sparse
.param vdd=3.3 vcm=1.05 ibias_ua=10 cpin=1p
.include preamp_bias.inc
.include strongarm_load.inc

.control
set num_threads=1
.include noise_estimate.inc
rusage time
.endc
.end
