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

.include inc/clock_breakpoints.inc
.include inc/ok_edge_guard.inc

* The operating point is taken at 0 V supply, so every node starts at 0 V and
* the flip-flops get their state from the ramp and the reset alone.

.control
set num_threads=1
save v(vref) v(xgrove.ok) v(xgrove.fast) v(supply) i(vsupply)
+ @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]

tran 50n 1.4m

* state at the end: ok high, filter bypass released, supply current in range
let last = length(time) - 1
let half = vecmax(v(supply)) / 2
let ok_end = v(xgrove.ok)[last]
let fast_end = v(xgrove.fast)[last]
let supply_ua = -i(vsupply)[last] * 1e6
let released = (ok_end gt half) and (fast_end lt 0.1) and (supply_ua gt 4) and (supply_ua lt 16)
let end_s = time[last]
if end_s lt 1.399e-3
  echo "wrong state: the transient stopped at $&end_s s"
  quit 1
end
if released eq 0
  echo "wrong state: ok $&ok_end V, fast $&fast_end V, supply current $&supply_ua uA at the end"
  quit 1
end

* final value over 10 chopping periods
meas tran vref_end avg v(vref) from=1.35m to=1.4m

* Each time is that of the last sample on the wrong side, so it is early by at
* most one step (50 ns).
let outside = abs(v(vref) - vref_end) gt 0.005 * vref_end
let settle_ms = vecmax(time * outside) * 1e3
let ok_ms = vecmax(time * (v(xgrove.ok) lt half)) * 1e3
let release_ms = vecmax(time * (v(xgrove.fast) gt half)) * 1e3

* amplifier tail current and largest output once ok has first risen
meas tran ok_first when v(xgrove.ok)=half rise=1
meas tran tail_first find @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids] when v(xgrove.ok)=half rise=1
meas tran vref_top max v(vref) from=$&ok_first to=1.4m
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
