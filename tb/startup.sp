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
save v(vref) v(xgrove.ok) v(xgrove.fast) v(xgrove.follow) v(xgrove.tap) v(xgrove.filt) v(supply) i(vsupply)
+ v(xgrove.vg) v(xgrove.iamp) v(xgrove.sense) v(xgrove.xcore.vgf)
+ @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]

* The guard oscillator is an XSPICE device, so ngspice lowers trtol to 1 for
* the whole circuit. We keep 1 for the supply ramp, where a fast_hot run at 7
* stopped with a timestep too small at 1.2 us, and go back to the usual 7 once
* the supply is up. The step is capped at 250 ns, as in main. A transient that
* stopped early leaves the time empty, which compares false, so the check
* tests for success.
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
let start_s = 0
.include inc/start_release.inc
.endc
.end
