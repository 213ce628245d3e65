* ripple measurement case: 1.5 mV of rising drift over the window against a 1 mV limit
vsig vref 0 pwl(0 0.5985 100u 0.6015)
vuneven uneven 0 pulse(0 1 0.37u 0.11u 0.23u 0.9u 3.7u)
runeven uneven 0 1k

.control
set drift_limit_uv = 1000
tran 50n 100u
.include ../../tb/inc/ripple.inc
.endc
.end
