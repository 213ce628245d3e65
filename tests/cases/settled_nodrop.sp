* settled-output measurement case: no filter drop set
* chopped tap: 0.6 V with 2 mV peak to peak at 200 kHz, whole periods on 5 us
vtap xgrove.tap 0 pulse(0.599 0.601 0 1n 1n 2.499u 5u)
vfilt xgrove.filt 0 pwl(0 0.6004 100u 0.6004)
vout vref 0 pwl(0 0.6006 100u 0.6006)
* uneven time steps, as in a chopped bench
vuneven uneven 0 pulse(0 1 0.37u 0.11u 0.23u 0.9u 3.7u)
runeven uneven 0 1k

.control
set free_drift_limit_uv = 50
tran 50n 100u
.include ../../tb/inc/settled.inc
.endc
.end
