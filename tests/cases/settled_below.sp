* settled-output measurement case: filter output 0.9 mV under the tap, drop 0.1 mV, buffer offset -0.3 mV: settles to 0.5996 V, 0.8 mV off
* chopped tap: 0.6 V with 2 mV peak to peak at 200 kHz, whole periods on 5 us
vtap xgrove.tap 0 pulse(0.599 0.601 0 1n 1n 2.499u 5u)
vfilt xgrove.filt 0 pwl(0 0.5991 100u 0.5991)
vout vref 0 pwl(0 0.5988 100u 0.5988)
* uneven time steps, as in a chopped bench
vuneven uneven 0 pulse(0 1 0.37u 0.11u 0.23u 0.9u 3.7u)
runeven uneven 0 1k

.control
set free_drift_limit_uv = 50
set settle_drop = 100u
tran 50n 100u
.include ../../tb/inc/settled.inc
.endc
.end
