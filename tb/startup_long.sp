* GROVE long start: the startup bench recorded on to 2.5 ms after the start,
* to check the short record's final value and settle time (outside CI)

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

.include inc/clock_breakpoints.inc
.include inc/ok_edge_guard.inc

* The operating point is taken at 0 V supply, so every node starts at 0 V and
* the flip-flops get their state from the ramp and the reset alone.

* The same start as tb/startup.sp, with its figures from the short record,
* then on to 2.5 ms. The output's mean over the last 50 us of that long record
* is the long final value; the short record's final value must agree with it
* within 0.05 % and its settle time within 20 us.

.control
set num_threads=1
save v(vref) v(xgrove.ok) v(xgrove.fast) v(xgrove.follow) v(xgrove.tap) v(xgrove.filt) v(supply) i(vsupply)
+ v(xgrove.vg) v(xgrove.iamp) v(xgrove.sense) v(xgrove.xcore.vgf)
+ @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]

* trtol stays at 1 through the ramp, as in the startup bench
stop when time > 10u
tran 50n 2.55m 0 250n
let ramp_done = 0
if time[length(time) - 1] ge 10u
  let ramp_done = 1
end
if ramp_done eq 0
  echo "wrong state: the transient stopped during the supply ramp"
  quit 1
end
set xtrtol=7
let start_s = 0
.include inc/start_release.inc

* long record
let long_end_s = start_s + 2.5m
delete all
stop when time > $&long_end_s
resume
let stop_s = time[length(time) - 1]
if stop_s lt long_end_s - 0.1u
  echo "wrong state: the long record stopped at $&stop_s s, before $&long_end_s s"
  quit 1
end
rusage trantime tranpoints totiter traniter
let long_from = long_end_s - 50u
meas tran vref_long avg v(vref) from=$&long_from to=$&long_end_s
meas tran tap_long avg v(xgrove.tap) from=$&long_from to=$&long_end_s
let last = length(time) - 1
let ok_long = v(xgrove.ok)[last]
let fast_long = v(xgrove.fast)[last]
if (ok_long lt half) or (fast_long gt 0.1)
  echo "wrong state: ok $&ok_long V, fast $&fast_long V at the end of the long record"
  quit 1
end
let outside_long = abs(v(vref) - vref_long) gt 0.005 * vref_long
let settle_long_s = vecmax(time * outside_long)
let settle_long_ms = (settle_long_s - start_s) * 1e3
let final_difference_pct = (vref_final - vref_long) / vref_long * 100
let settle_difference_us = (settle_s - settle_long_s) * 1e6
echo "vref_long_v = $&vref_long"
echo "tap_long_v = $&tap_long"
echo "settle_long_ms = $&settle_long_ms"
echo "final_difference_pct = $&final_difference_pct"
echo "settle_difference_us = $&settle_difference_us"
.endc
.end
