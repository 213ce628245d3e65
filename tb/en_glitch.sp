* GROVE enable glitch: a 100 ns low pulse on en while the reference runs

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.param filter_start=0.6
.option method=gear reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* supply, clock, enable with a 100 ns low pulse at 20 us, trim code 8
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable enable_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 20.1u 0 20.102u {vdd})
renable enable_src en 1k
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

* The sequencer counts after the pulse, so the dense comb of the start benches
* is used, with a breakpoint every 0.5 ns for 1 us after each enable edge.
.include inc/clock_breakpoints.inc
vwindow window 0 pulse(0 0.001 20u 0.5n 0.5n 0.5n 2n 600)
rwindow window 0 1k
.include inc/ok_edge_guard.inc

* running state with the sequencer done, as in main
.include inc/nodeset.inc
.include inc/seq_done.inc
.ic v(xgrove.filt)={filter_start} v(xgrove.xfilter.n1)={filter_start} v(vref)={filter_start}

.control
set num_threads=1
.include inc/corner_start.inc
save v(vref) v(xgrove.ok) v(xgrove.fast) v(xgrove.follow) v(supply) i(vsupply)

* One run through the pulse. trtol stays at 7: runs that paused just before
* the pulse, with or without setting trtol to 1 for the enable window as the
* enable bench does, stopped with a timestep too small within 5 ns of the
* pause.
set xtrtol=7
stop when time > 100u
tran 50n 1.4m 0 250n
let record_done = 0
if time[length(time) - 1] ge 99.999u
  let record_done = 1
end
if record_done eq 0
  echo "wrong state: the transient stopped before 100 us"
  quit 1
end

* running state just before the pulse: ok high, fast low
meas tran ok_before find v(xgrove.ok) at=19.9u
meas tran fast_before find v(xgrove.fast) at=19.9u
let supply_now = v(supply)[length(time) - 1]
let running = (ok_before gt supply_now / 2) and (fast_before lt 0.1)
if running eq 0
  echo "wrong state: ok $&ok_before V, fast $&fast_before V before the pulse"
  quit 1
end

* ripple while the bypass is on again, 30 to 80 us after the pulse
* The filter is bypassed then, so the output follows the core's settling and
* drifts more than in main. The bound here is 10 mV.
set drift_limit_uv = 10000
.include inc/ripple.inc

* largest output and fast after the pulse
meas tran glitch_top max v(vref) from=20u to=100u
meas tran glitch_bottom min v(vref) from=20u to=100u
meas tran fast_top max v(xgrove.fast) from=20u to=100u
meas tran ok_bottom min v(xgrove.ok) from=20u to=100u
echo "vref_peak_v = $&glitch_top"
echo "vref_dip_v = $&glitch_bottom"
echo "fast_peak_v = $&fast_top"
echo "ok_low_v = $&ok_bottom"

* when fast falls again
let half = supply_now / 2
delete all
stop when v(xgrove.fast) < $&half
resume
let fall_s = time[length(time) - 1]
let fast_end = v(xgrove.fast)[length(time) - 1]
if fast_end gt half
  echo "wrong state: fast did not fall, the transient stopped at $&fall_s s"
  quit 1
end
let fast_fall_us = (fall_s - 20u) * 1e6
echo "fast_fall_us = $&fast_fall_us"
.endc
.end
