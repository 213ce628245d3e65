* GROVE enable: whole reference from the disabled state, enable rising at 20 us on a steady supply

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supply, clock, enable step and trim code 8
* The supply comes up over 10 us with enable low, so the disabled state is
* reached by the transient from an operating point at 0 V. A direct operating
* point of the disabled chip fails at slow_cold.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable enable_src 0 pwl(0 0 20u 0 20.002u {vdd})
renable enable_src en 1k
vtrim3 trim3 0 pwl(0 0 10u {vdd})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

.include inc/clock_breakpoints.inc

* The core switch and the start-up pull-down turn the mirrors on within the
* first microsecond after enable, and steps of 1 ns there still reach NaN. We
* place a breakpoint every 0.5 ns from 20 us to 21 us, which ran clean at all
* three corners with less than half the points of a 0.2 ns spacing.
vwindow window 0 pulse(0 0.001 20u 0.5n 0.5n 0.5n 2n 500)
rwindow window 0 1k

.include inc/ok_edge_guard.inc

.control
set num_threads=1
save v(vref) v(xgrove.ok) v(xgrove.fast) v(xgrove.follow) v(xgrove.tap) v(xgrove.filt) v(supply) i(vsupply)
+ v(xgrove.vg) v(xgrove.iamp) v(xgrove.sense) v(xgrove.xcore.vgf)
+ @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]

* The guard oscillator is an XSPICE device, so ngspice lowers trtol to 1 for
* the whole circuit. We keep 1 for the supply ramp and from 19 us to 21.5 us,
* where the enable window is, and use the usual 7 elsewhere. The step is capped
* at 250 ns, as in main. A pause that never came leaves the time empty, which
* compares false, so each check tests for success.
stop when time > 10u
tran 50n 1.4m 0 250n
let ramp_done = 0
if time[length(time) - 1] ge 10u
  let ramp_done = 1
end
if ramp_done eq 0
  echo "wrong state: the transient stopped during the supply ramp"
  quit 1
end
set xtrtol=7
delete all
stop when time > 19u
resume
let disabled_done = 0
if time[length(time) - 1] ge 19u
  let disabled_done = 1
end
if disabled_done eq 0
  echo "wrong state: the transient stopped before enable"
  quit 1
end

* disabled state: start-up off, sequencer held in reset, output held low
let now = length(time) - 1
let ok_off = v(xgrove.ok)[now]
let fast_off = v(xgrove.fast)[now]
let vref_off = v(vref)[now]
let supply_now = v(supply)[now]
let disabled = (ok_off lt 0.1) and (fast_off gt supply_now / 2) and (vref_off lt 0.05)
if disabled eq 0
  echo "wrong state: ok $&ok_off V, fast $&fast_off V, vref $&vref_off V before enable"
  quit 1
end
unset xtrtol
delete all
stop when time > 21.5u
resume
let window_done = 0
if time[length(time) - 1] ge 21.5u
  let window_done = 1
end
if window_done eq 0
  echo "wrong state: the transient stopped in the enable window"
  quit 1
end
set xtrtol=7
let start_s = 20u
.include inc/start_release.inc
.endc
.end
