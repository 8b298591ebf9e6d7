sorrel_trip input-referred noise, .noise estimate of the preamp in the decision phase
.param vdd=3.3 vcm=1.05
.include preamp_bias.inc
.include strongarm_load.inc

.control
set num_threads=1
.include noise_estimate.inc
rusage time
.endc
.end
