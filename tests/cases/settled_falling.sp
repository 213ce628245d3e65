* settled-output measurement case: the free tap moves by -80 uV between its last two periods, against a 50 uV limit
* chopped tap that steps by -80 uV at 35 us
vrip rip 0 pulse(0.599 0.601 0 1n 1n 2.499u 5u)
vstep step 0 pwl(0 0 35u 0 35.001u -80u 100u -80u)
btap xgrove.tap 0 v = v(rip) + v(step)
vfilt xgrove.filt 0 pwl(0 0.6004 100u 0.6004)
vout vref 0 pwl(0 0.6006 100u 0.6006)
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
