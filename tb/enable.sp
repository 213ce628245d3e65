* GROVE enable: whole reference from the disabled state, enable rising at 20 us

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supply, clock, enable step and trim code 8
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable enable_src 0 pwl(0 0 20u 0 20.002u {vdd})
renable enable_src en 1k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

.include inc/clock_breakpoints.inc

* The core switch and the start-up pull-down turn the mirrors on within the
* first microsecond after enable, and steps of 1 ns there still reach NaN. We
* place a breakpoint every 0.2 ns from 20 us to 21 us.
vwindow window 0 pulse(0 0.001 20u 0.2n 0.2n 0.2n 0.8n 1250)
rwindow window 0 1k

.include inc/ok_edge_guard.inc

.control
set num_threads=1
save v(vref) v(xgrove.ok) v(xgrove.fast) v(supply) i(vsupply)
+ @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]

tran 50n 1.42m

* state at the end: ok high, filter bypass released, supply current in range
let last = length(time) - 1
let half = vecmax(v(supply)) / 2
let end_s = time[last]
let ok_end = v(xgrove.ok)[last]
let fast_end = v(xgrove.fast)[last]
let supply_ua = -i(vsupply)[last] * 1e6
let released = (ok_end gt half) and (fast_end lt 0.1) and (supply_ua gt 4) and (supply_ua lt 16)
if end_s lt 1.419e-3
  echo "wrong state: the transient stopped at $&end_s s"
  quit 1
end
if released eq 0
  echo "wrong state: ok $&ok_end V, fast $&fast_end V, supply current $&supply_ua uA at the end"
  quit 1
end

* final value over 10 chopping periods
meas tran vref_end avg v(vref) from=1.37m to=1.42m

* Times from the enable edge. Each is that of the last sample on the wrong
* side, so it is early by at most one step (50 ns).
let outside = abs(v(vref) - vref_end) gt 0.005 * vref_end
let settle_ms = (vecmax(time * outside) - 20e-6) * 1e3
let ok_ms = (vecmax(time * (v(xgrove.ok) lt half)) - 20e-6) * 1e3
let release_ms = (vecmax(time * (v(xgrove.fast) gt half)) - 20e-6) * 1e3

* amplifier tail current and largest output once ok has first risen
meas tran ok_first when v(xgrove.ok)=half rise=1
meas tran tail_first find @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids] when v(xgrove.ok)=half rise=1
meas tran vref_top max v(vref) from=$&ok_first to=1.42m
let tail_ua = tail_first * 1e6
echo "settle_ms = $&settle_ms"
echo "ok_ms = $&ok_ms"
echo "release_ms = $&release_ms"
echo "tail_ua = $&tail_ua"
echo "vref_peak_v = $&vref_top"
echo "vref_final_v = $&vref_end"
echo "supply_ua = $&supply_ua"
.endc
.end
