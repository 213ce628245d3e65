* GROVE main: whole reference, clock running, from the phase-averaged operating point

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.param filter_start=0.6
.option klu reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* supply, clock, enable and trim code 8
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

* A mismatch sample with a long step across a clock edge stops with a
* timestep too small at tt, so the edges get breakpoints.
.include inc/clock_breakpoints_seq_done.inc

* Sequencer done, filter charged to the chopped mean of the core output
.include inc/nodeset.inc
.include inc/seq_done.inc
.ic v(xgrove.filt)={filter_start} v(xgrove.xfilter.n1)={filter_start} v(vref)={filter_start}

.control
set num_threads=1
.include inc/corner_start.inc
save v(vref) v(supply) v(xgrove.tap) i(vsupply) v(xgrove.fast) v(xgrove.ok)

* We run four periods to find the chopped mean of the core output, then
* start again with the filter charged to it, because the filter would take
* about 1 ms to settle from the one-phase operating point. The step is
* capped at 250 ns, not at the 50 ns print step, because between the clock
* edges the truncation error alone allows longer steps.
tran 50n 20u 0 250n
meas tran tap_mean avg v(xgrove.tap) from=10u to=20u

* A run whose operating point failed has nothing to measure. A failed meas
* leaves an empty vector, which compares false, so we test for success. A run
* that stopped early can still give a mean over part of the window.
let op_done = 0
if tap_mean > 0
  let op_done = 1
end
if op_done eq 0
  echo "no transient: the operating point failed"
  quit 1
end
let first_end = time[length(time) - 1]
if first_end lt 19.999e-6
  echo "no transient: the first run stopped at $&first_end s"
  quit 1
end
alterparam filter_start=$&tap_mean
reset

* 20 chopping periods, figures from the last 10
tran 50n 100u 0 250n
meas tran vref_mean avg v(vref) from=50u to=100u
meas tran supply_current avg i(vsupply) from=50u to=100u
meas tran ok_min min v(xgrove.ok) from=50u to=100u
meas tran fast_max max v(xgrove.fast) from=0 to=100u
meas tran tap_ripple_pp pp v(xgrove.tap) from=50u to=100u
let idd = -supply_current * 1e6
meas tran supply_mean avg v(supply) from=50u to=100u
let supply_half = supply_mean / 2

* state reached: run complete, regulating, start-up released, filter bypass off
let run_end = time[length(time) - 1]
if run_end lt 99.999e-6
  echo "wrong state: the transient stopped at $&run_end s"
  quit 1
end
let regulating = (vref_mean gt 0.55) and (vref_mean lt 0.65) and (idd gt 4) and (idd lt 16)
let released = (ok_min gt supply_half) and (fast_max lt 0.1)
if regulating and released
  echo "vref = $&vref_mean"
  echo "idd_ua = $&idd"
else
  echo "wrong state: vref $&vref_mean V, supply current $&idd uA, ok down to $&ok_min V, fast up to $&fast_max V"
  quit 1
end

.include inc/ripple.inc
.endc
.end
