* grove_startup in the whole reference: 10 us supply ramp, clock held static
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supply ramp, static clock, trim code 8
* Enable and trim3 ramp with the supply.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vclock clock_src 0 0
rclock clock_src clk 1k
venable en 0 pwl(0 0 10u {vdd})
vtrim3 trim3 0 pwl(0 0 10u {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

* Breakpoints every 1 ns from 2.5 to 7 us, loading nothing. The clock generator
* and the sequencer resolve while the supply passes 0.3 to 0.7 V, and a long step
* there ends in a PSP NaN and a timestep too small (grove_seq-timestep.md).
vtick tick 0 pulse(0 1m 2.5u 1n 1n 1n 4n 1125)
rtick tick 0 1k


.include ../inc/ok_edge_guard.inc

* The operating point is taken at 0 V supply, so every node starts at 0 V.

.control
set num_threads=1
save v(vref) v(supply) v(xgrove.ok) v(xgrove.fast) v(xgrove.va) v(xgrove.vb) v(xgrove.xcore.vcas) @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]
+ v(xgrove.tap) v(xgrove.vg) v(xgrove.sense) i(vsupply)
tran 20n 300u 0 100n

let half = vecmax(v(supply)) / 2
let last = length(time) - 1
let is_high = v(xgrove.ok) gt half

* ok during the ramp, relative to the supply at that moment
meas tran ok_ramp_v max v(xgrove.ok) from=0 to=10u

* first rise, and the last time ok was low (a later kick moves it)
meas tran ok_first when v(xgrove.ok)=half rise=1
let ok_us = ok_first * 1e6
let ok_final_us = vecmax(time * (1 - is_high)) * 1e6
let rises = is_high[1,last] - is_high[0,last - 1]
let kicks = mean(rises gt 0) * last
echo "ok_us = $&ok_us"
echo "ok_final_us = $&ok_final_us"
echo "ok_rises = $&kicks"

meas tran vref_peak max v(vref) from=$&ok_first to=300u
let ok_final = ok_final_us * 1e-6
meas tran vref_peak_final max v(vref) from=$&ok_final to=300u
meas tran vg_min min v(xgrove.vg) from=10u to=300u

* state at the end
let vref_end = v(vref)[last]
let tap_end = v(xgrove.tap)[last]
let va_end = v(xgrove.va)[last]
let vb_minus_va_mv = (v(xgrove.vb)[last] - v(xgrove.va)[last]) * 1e3
let vg_end = v(xgrove.vg)[last]
let core_ua = -i(vsupply)[last] * 1e6
let ok_v = v(xgrove.ok)[last]
let fast_v = v(xgrove.fast)[last]
let end_us = time[last] * 1e6
echo "vref_end = $&vref_end"
echo "tap_end = $&tap_end"
echo "va_end = $&va_end"
echo "vb_minus_va_mv = $&vb_minus_va_mv"
echo "vg_end = $&vg_end"
echo "core_ua = $&core_ua"
echo "ok_v = $&ok_v"
echo "fast_v = $&fast_v"
echo "end_us = $&end_us"
.endc
.end
