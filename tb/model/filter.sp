* GROVE model parameters: time constants of the loaded ripple filter, normal and bypassed

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 10

* 300 kohm of rppd stands for the tap string and the tap selector, as in the block bench
vsource source 0 dc 0.6 ac 1
xsource source in 0 rppd w=0.5u l=584u

xfilter vdd 0 in out fast grove_filter
vfast fast_drive 0 dc 0
rfast fast_drive fast 1k

.control
set num_threads=1

* The Elmore time constant is the first-order term of 1/H(s), so the
* imaginary part of 1/H well below the poles gives it.
op
let supply = v(supply)
set supply = "$&supply"
ac lin 1 100 100
let inverse = v(source) / v(out)
let tau_slow_us = imag(inverse) / (2 * pi * 100) * 1e6
echo "tau_slow_us = $&tau_slow_us"

alter vfast dc = $supply
op
ac lin 1 1k 1k
let inverse = v(source) / v(out)
let tau_fast_us = imag(inverse) / (2 * pi * 1e3) * 1e6
echo "tau_fast_us = $&tau_fast_us"
.endc
.end
