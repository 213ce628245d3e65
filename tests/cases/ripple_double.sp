* ripple measurement case: 200 uV at 200 kHz on 0.6 V
vsig vref 0 sin(0.6 200u 200k)
* uneven time steps, as in a chopped bench
vuneven uneven 0 pulse(0 1 0.37u 0.11u 0.23u 0.9u 3.7u)
runeven uneven 0 1k

.control
set drift_limit_uv = 1000
tran 50n 100u
.include ../../tb/inc/ripple.inc
.endc
.end
