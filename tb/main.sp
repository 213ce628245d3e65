* GROVE main: whole reference, clock running, from the phase-averaged operating point

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.param filter_start=0.6
* trtol is four times the default. The breakpoints below set the steps at the
* edges, and elsewhere the looser truncation error moves vref by at most 2 uV
* and idd by about 2 nA (doc/notes/transient-cpu-time.md).
.option klu reltol=1e-4 trtol=28 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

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

* Settled output, for the vref_settled row. Once settled the filter carries no
* current but its leakage, so its output is the chopped mean of the tap less
* the drop that the leakage makes across R1 and R2, and vref is that plus the
* buffer's offset. A first run measures that mean: from 1.5 us the filter's
* two nodes follow the tap through bench sources, less the drops of the
* operating point, so the tap carries its settled load and nothing else, and
* from 17 us the bias gate vgf is held at the chopped mean of vg plus its own
* drop across RF. The sources are off in the runs that follow.
.param follow_on=1
vdrop_n1 drop_n1 0 0
vdrop_filt drop_filt 0 0
vhold_vgf hold_vgf 0 0.6
ven_tap en_tap 0 pwl(0 0 1.5u 0 2u 1)
ven_vgf en_vgf 0 pwl(0 0 16.5u 0 17u 1)
bfollow_n1 xgrove.xfilter.n1 0 i = {follow_on} * 1m * v(en_tap) * (v(xgrove.xfilter.n1) - v(xgrove.tap) + v(drop_n1))
bfollow_filt xgrove.filt 0 i = {follow_on} * 1m * v(en_tap) * (v(xgrove.filt) - v(xgrove.tap) + v(drop_filt))
bhold_vgf xgrove.xcore.vgf 0 i = {follow_on} * 1m * v(en_vgf) * (v(xgrove.xcore.vgf) - v(hold_vgf))

.control
set num_threads=1
.include inc/corner_start.inc
save v(vref) v(supply) v(xgrove.tap) i(vsupply) v(xgrove.fast) v(xgrove.follow) v(xgrove.ok) v(xgrove.p1) v(xgrove.p2) v(xgrove.filt) v(xgrove.xfilter.n1) v(xgrove.vg) v(xgrove.xcore.vgf)

* Settled output: the drops from a plain operating point, which has no .ic
op
let op_ok = v(xgrove.ok) gt v(supply) / 2
let op_done = (v(xgrove.fast) lt 0.1) and (v(xgrove.follow) lt 0.1)
if (op_ok and op_done) eq 0
  echo "wrong state: the plain operating point has ok, fast or follow wrong"
  quit 1
end
let drop_n1 = v(xgrove.tap) - v(xgrove.xfilter.n1)
let drop_filt = v(xgrove.tap) - v(xgrove.filt)
let vgf_drop = v(xgrove.xcore.vgf) - v(xgrove.vg)
alter vdrop_n1 dc = $&drop_n1
alter vdrop_filt dc = $&drop_filt
set drop_filt = $&drop_filt
set vgf_drop = $&vgf_drop
stop when time > 16.25u
tran 50n 35u 0 250n
let free_end = time[length(time) - 1]
if free_end lt 16.25e-6
  echo "no transient: the settled-output run stopped at $&free_end s"
  quit 1
end
meas tran vg_mean avg v(xgrove.vg) from=10u to=15u
let vgf_level = vg_mean + ($vgf_drop)
alter vhold_vgf dc = $&vgf_level
delete all
resume
let free_end = time[length(time) - 1]
if free_end lt 34.999e-6
  echo "no transient: the settled-output run stopped at $&free_end s"
  quit 1
end
meas tran tap_free_before avg v(xgrove.tap) from=25u to=30u
meas tran tap_free avg v(xgrove.tap) from=30u to=35u
let free_drift_uv = (tap_free - tap_free_before) * 1e6
echo "free_drift_uv = $&free_drift_uv"
if abs(free_drift_uv) gt 50
  echo "wrong state: the free tap moves by $&free_drift_uv uV between its last two periods"
  quit 1
end
let settled_filt = tap_free - ($drop_filt)
set settled_filt = $&settled_filt
alterparam follow_on=0
reset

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

* far phase edge: the rising phase crosses mid-supply after the falling and
* the rising clock edge
let phase_difference = v(xgrove.p1) - v(xgrove.p2)
let phase_level = 0.5 * v(supply)[length(time) - 1]
let phase_level_low = -phase_level
meas tran far_after_fall when phase_difference=$&phase_level_low fall=1 from=15u to=15.2u
meas tran far_after_rise when phase_difference=$&phase_level rise=1 from=17.5u to=17.7u
let far_edge = 0
if (far_after_fall > 15u) and (far_after_rise > 17.5u)
  let far_edge = far_after_fall - 15u
  if far_after_rise - 17.5u > far_edge
    let far_edge = far_after_rise - 17.5u
  end
end
if (far_edge lt 5n) or (far_edge gt 60n)
  echo "no transient: no far phase edge found in the first run"
  quit 1
end
echo "far phase edge $&far_edge s after the clock edge"

alterparam filter_start=$&tap_mean
reset

* The second run keeps the rise breakpoints and moves the far-edge ones to a
* 1 ns comb from 5 ns before to 3 ns after the edge the first run has shown.
let comb_start = far_edge - 5n
let comb_0 = comb_start
let comb_1 = comb_start + 1n
let comb_2 = comb_start + 2n
let comb_3 = comb_start + 3n
let comb_4 = comb_start + 4n
let comb_5 = comb_start + 5n
let comb_6 = comb_start + 6n
let comb_7 = comb_start + 7n
let comb_8 = comb_start + 8n
alter @vtick[pwl] = [ 0 0 0.5n 0.001 1n 0 1.5n 0.001 2n 0 2.5n 0.001 $&comb_0 0 $&comb_1 0.001 $&comb_2 0 $&comb_3 0.001 $&comb_4 0 $&comb_5 0.001 $&comb_6 0 $&comb_7 0.001 $&comb_8 0 2500n 0 ]

* 20 chopping periods, figures from the last 10
tran 50n 100u 0 250n
meas tran vref_mean avg v(vref) from=50u to=100u
meas tran supply_current avg i(vsupply) from=50u to=100u
meas tran ok_min min v(xgrove.ok) from=50u to=100u
meas tran fast_max max v(xgrove.fast) from=0 to=100u
meas tran follow_max max v(xgrove.follow) from=0 to=100u
meas tran tap_ripple_pp pp v(xgrove.tap) from=50u to=100u
let idd = -supply_current * 1e6
meas tran supply_mean avg v(supply) from=50u to=100u
let supply_half = supply_mean / 2

* state reached: run complete, regulating, start-up released, filter bypass
* off and the buffer out of its follow mode (count bit 6 set)
let run_end = time[length(time) - 1]
if run_end lt 99.999e-6
  echo "wrong state: the transient stopped at $&run_end s"
  quit 1
end
let regulating = (vref_mean gt 0.55) and (vref_mean lt 0.65) and (idd gt 4) and (idd lt 16)
let released = (ok_min gt supply_half) and (fast_max lt 0.1) and (follow_max lt 0.1)
if (regulating and released) eq 0
  echo "wrong state: vref $&vref_mean V, supply current $&idd uA, ok down to $&ok_min V, fast up to $&fast_max V, follow up to $&follow_max V"
  quit 1
end

* The output must also have settled over the window. The ripple measurement
* stops the run if its fitted line moves by more than 2 mV there, which is
* less than one trim step and an eighth of the vref row's half-width. The
* filter starts from the chopped mean of the first run, and at fast_hot its
* slow mode still moves vref by about 0.4 mV over the window.
set drift_limit_uv = 2000
.include inc/ripple.inc
meas tran filt_mean avg v(xgrove.filt) from=50u to=100u
let vref_settled = $settled_filt + vref_mean - filt_mean
let settle_mv = abs(vref_mean - vref_settled) * 1000
echo "vref_settled = $&vref_settled"
echo "settle_mv = $&settle_mv"
echo "vref = $&vref_mean"
echo "idd_ua = $&idd"
.endc
.end
