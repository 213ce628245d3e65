* ripple measurement case: 50 uV at 200 kHz in quadrature, 1 mV at 100 kHz and 400 kHz
vsig a 0 sin(0.6 50u 200k 0 0 90)
vlow b a sin(0 1m 100k)
vhigh vref b sin(0 1m 400k)
* uneven time steps, as in a chopped bench
vuneven uneven 0 pulse(0 1 0.37u 0.11u 0.23u 0.9u 3.7u)
runeven uneven 0 1k

.control
set drift_limit_uv = 1000
tran 50n 100u
.include ../../tb/inc/ripple.inc
.endc
.end
