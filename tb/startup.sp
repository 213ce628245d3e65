* GROVE startup: whole reference from a 10 us supply ramp, clock running

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supply ramp, clock and trim code 8
* Enable and trim3 are tied high, so they ramp with the supply.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable en 0 pwl(0 0 10u {vdd})
vtrim3 trim3 0 pwl(0 0 10u {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

* Breakpoints every 0.1 ns from 0.5 ns before to 3.5 ns after each clock edge,
* then every 1 ns up to the far phase edge of the dead time (30 ns). A long step
* across an edge can drive a PSP evaluation to NaN, and ngspice then stops with a
* timestep too small. The source loads nothing.
vtick tick 0 pwl(0n 0 0.1n 0.001 0.2n 0 0.3n 0.001 0.4n 0 0.5n 0.001 0.6n 0 0.7n 0.001
+ 0.8n 0 0.9n 0.001 1n 0 1.1n 0.001 1.2n 0 1.3n 0.001 1.4n 0 1.5n 0.001 1.6n 0
+ 1.7n 0.001 1.8n 0 1.9n 0.001 2n 0 2.1n 0.001 2.2n 0 2.3n 0.001 2.4n 0 2.5n 0.001
+ 2.6n 0 2.7n 0.001 2.8n 0 2.9n 0.001 3n 0 3.1n 0.001 3.2n 0 3.3n 0.001 3.4n 0
+ 3.5n 0.001 4.5n 0 5.5n 0.001 6.5n 0 7.5n 0.001 8.5n 0 9.5n 0.001 10.5n 0 11.5n 0.001
+ 12.5n 0 13.5n 0.001 14.5n 0 15.5n 0.001 16.5n 0 17.5n 0.001 18.5n 0 19.5n 0.001
+ 20.5n 0 21.5n 0.001 22.5n 0 23.5n 0.001 24.5n 0 25.5n 0.001 26.5n 0 27.5n 0.001
+ 28.5n 0 29.5n 0.001 30.5n 0 2499.5n 0 2499.6n 0.001 2499.7n 0 2499.8n 0.001 2499.9n 0
+ 2500n 0) r=0
rtick tick 0 1k

* The operating point is taken at 0 V supply, so every node starts at 0 V and
* the flip-flops get their state from the ramp and the reset alone.

.control
set num_threads=1
save v(vref) v(xgrove.ok) v(xgrove.fast) v(supply)

tran 50n 1.4m

* final value over 10 chopping periods
meas tran vref_final avg v(vref) from=1.35m to=1.4m
let half = vecmax(v(supply)) / 2

* Each time is that of the last sample on the wrong side, so it is early by at
* most one step (50 ns).
let outside = abs(v(vref) - vref_final) gt 0.005 * vref_final
let settle_ms = vecmax(time * outside) * 1e3
let ok_ms = vecmax(time * (v(xgrove.ok) lt half)) * 1e3
let release_ms = vecmax(time * (v(xgrove.fast) gt half)) * 1e3
echo "settle_ms = $&settle_ms"
echo "ok_ms = $&ok_ms"
echo "release_ms = $&release_ms"
.endc
.end
