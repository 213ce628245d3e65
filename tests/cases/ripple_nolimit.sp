* ripple measurement case: 100 uV at 200 kHz, but the deck sets no drift limit
vsig vref 0 sin(0.6 100u 200k)
vuneven uneven 0 pulse(0 1 0.37u 0.11u 0.23u 0.9u 3.7u)
runeven uneven 0 1k

.control
tran 50n 100u
.include ../../tb/inc/ripple.inc
.endc
.end
