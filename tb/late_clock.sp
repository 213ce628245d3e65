* GROVE late clock: start from a 10 us supply ramp with the clock arriving 200 us after enable

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supply ramp, enable with it, clock from 210 us, trim code 8
* The crystal oscillator that makes the clock runs from this reference, so in
* the radio the clock comes after enable.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 210u 2n 2n 2.498u 5u)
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

.control
set num_threads=1
save v(vref) v(xgrove.ok) v(xgrove.fast) v(xgrove.follow) v(xgrove.tap) v(xgrove.filt) v(supply) i(vsupply)
+ @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids]

* trtol stays at 1 through the ramp, as in the startup bench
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

* output before the clock arrives, chopper held in one phase
delete all
stop when time > 209u
resume
let before_done = 0
if time[length(time) - 1] ge 209u
  let before_done = 1
end
if before_done eq 0
  echo "wrong state: the transient stopped before the clock arrived"
  quit 1
end
meas tran vref_unclocked avg v(vref) from=160u to=209u
echo "vref_unclocked_v = $&vref_unclocked"

let start_s = 0
.include inc/start_release.inc
.endc
.end
