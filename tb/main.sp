* GROVE main: whole reference, clock running, slow nodes started at the levels they settle to

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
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

* Sequencer done
.include inc/nodeset.inc
.include inc/seq_done.inc

* Start of the slow nodes (doc/notes/main-settled-start.md). The operating
* point has the chopper in one phase, and three nodes would then take about
* 1 ms to reach their chopped levels: the bias gate vgf behind RF and CF
* (80 us) and the two nodes of the ripple filter (modes of 46 and 230 us).
* Bench sources take them there and let go before the window. Each is a
* current of 1 mS times its node's distance from a target (44 ns on the
* filter's MIM, 15 ns on CF), switched by ramps that lie between clock edges,
* and none draws current from the tap.
*   2 to 42 us: the filter's nodes follow the tap less the drops that their
*     leakage makes across R1 and R2 in the operating point, so the tap
*     carries its settled load and nothing more.
*   17 to 44 us: vgf is held at the chopped mean of vg over 10 to 15 us plus
*     its own drop across RF in the operating point.
*   42 to 44 us: the filter's nodes are held at the tap's chopped mean over
*     35 to 40 us less their drops.
* The deck sets the drops and levels while the run is stopped at 1.25, 16.25
* and 41.25 us, between clock edges.
vdrop_n1 drop_n1 0 0
vdrop_filt drop_filt 0 0
vhold_tap hold_tap 0 0.6
vhold_vgf hold_vgf 0 0.6
ven_follow en_follow 0 pwl(0 0 1.5u 0 2u 1 41.5u 1 42u 0)
ven_hold en_hold 0 pwl(0 0 41.5u 0 42u 1 43.5u 1 44u 0)
ven_vgf en_vgf 0 pwl(0 0 16.5u 0 17u 1 43.5u 1 44u 0)
bstart_n1 xgrove.xfilter.n1 0 i = 1m * (v(en_follow) * (v(xgrove.xfilter.n1) + v(drop_n1) - v(xgrove.tap)) + v(en_hold) * (v(xgrove.xfilter.n1) + v(drop_n1) - v(hold_tap)))
bstart_filt xgrove.filt 0 i = 1m * (v(en_follow) * (v(xgrove.filt) + v(drop_filt) - v(xgrove.tap)) + v(en_hold) * (v(xgrove.filt) + v(drop_filt) - v(hold_tap)))
bstart_vgf xgrove.xcore.vgf 0 i = 1m * v(en_vgf) * (v(xgrove.xcore.vgf) - v(hold_vgf))

.control
set num_threads=1
.include inc/corner_start.inc
save v(vref) v(supply) v(xgrove.tap) i(vsupply) v(xgrove.fast) v(xgrove.follow) v(xgrove.ok) v(xgrove.p1) v(xgrove.p2) v(xgrove.filt) v(xgrove.xfilter.n1) v(xgrove.vg) v(xgrove.xcore.vgf)

* One transient of 20 chopping periods, stopped three times. The step is
* capped, not at the 50 ns print step, because between the clock edges the
* truncation error alone allows longer steps. Whether a run stops at a clock
* edge with a timestep too small, the NaN of doc/notes/transient-cpu-time.md,
* changes with the step pattern: with a cap of 250 ns five of the 30 slow_cold
* samples stopped, with 100 ns one other, and with 125 or 150 ns none of
* those six; with 150 ns slow_cold sample 1 stops, which signoff/pending
* lists (doc/notes/main-settled-start.md).
stop when time > 1.25u
tran 50n 100u 0 150n

* A run whose operating point failed has nothing to measure. A failed meas
* leaves an empty vector, which compares false, so we test for success.
meas tran start_tap find v(xgrove.tap) at=1u
let op_done = 0
if start_tap > 0
  let op_done = 1
end
if op_done eq 0
  echo "no transient: the operating point failed"
  quit 1
end
let part_end = time[length(time) - 1]
if part_end lt 1.25e-6
  echo "no transient: the run stopped at $&part_end s"
  quit 1
end

* drops of the operating point, the run's first point
let drop_n1 = v(xgrove.tap)[0] - v(xgrove.xfilter.n1)[0]
let drop_filt = v(xgrove.tap)[0] - v(xgrove.filt)[0]
let vgf_drop = v(xgrove.xcore.vgf)[0] - v(xgrove.vg)[0]
alter vdrop_n1 dc = $&drop_n1
alter vdrop_filt dc = $&drop_filt
set settle_drop = $&drop_filt
delete all
stop when time > 16.25u
resume
let part_end = time[length(time) - 1]
if part_end lt 16.25e-6
  echo "no transient: the run stopped at $&part_end s"
  quit 1
end

* vgf's level from vg's chopped mean
meas tran vg_mean avg v(xgrove.vg) from=10u to=15u
let vgf_level = vg_mean + vgf_drop
alter vhold_vgf dc = $&vgf_level

* far phase edge: the rising phase crosses mid-supply after the falling and
* the rising clock edge
let phase_difference = v(xgrove.p1) - v(xgrove.p2)
let phase_level = 0.5 * v(supply)[length(time) - 1]
let phase_level_low = -phase_level
meas tran far_after_fall when phase_difference=$&phase_level_low fall=1 from=10u to=10.2u
meas tran far_after_rise when phase_difference=$&phase_level rise=1 from=12.5u to=12.7u
let far_edge = 0
if (far_after_fall > 10u) and (far_after_rise > 12.5u)
  let far_edge = far_after_fall - 10u
  if far_after_rise - 12.5u > far_edge
    let far_edge = far_after_rise - 12.5u
  end
end
if (far_edge lt 5n) or (far_edge gt 60n)
  echo "no transient: no far phase edge found"
  quit 1
end
echo "far phase edge $&far_edge s after the clock edge"

* From here the comb keeps the rise breakpoints and moves the far-edge ones
* to a 1 ns comb from 5 ns before to 3 ns after the edge just measured.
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
delete all
stop when time > 41.25u
resume
let part_end = time[length(time) - 1]
if part_end lt 41.25e-6
  echo "no transient: the run stopped at $&part_end s"
  quit 1
end

* the filter's level from the tap's chopped mean
meas tran tap_free avg v(xgrove.tap) from=35u to=40u
alter vhold_tap dc = $&tap_free
delete all
resume

* 20 chopping periods, figures from the last 10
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
* stops the run if its fitted line moves by more than 2 mV there, and the
* settled-output measurement if the free tap moved by more than 50 uV over
* its last period; the vref_settled row holds the window to the settled
* output.
set drift_limit_uv = 2000
.include inc/ripple.inc
set free_drift_limit_uv = 50
.include inc/settled.inc
echo "vref = $&vref_mean"
echo "idd_ua = $&idd"
.endc
.end
