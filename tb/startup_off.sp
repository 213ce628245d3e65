* GROVE startup_off: current the released start-up draws from vg

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/grove_startup.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12

* supply, enable, mirror gate and the replica current of the running core (261 nA at tt)
vsupply supply 0 {vdd}
rsupply supply vdd 10
venable en 0 {vdd}
vgate vg 0 {vdd-0.6}
isense vdd sense 260n

xstartup vdd 0 en vg sense ok okb grove_startup

.nodeset v(ok)={vdd} v(xstartup.okb)=0 v(xstartup.cmp)={vdd} v(xstartup.col)={vdd-0.5} v(sense)=0.6

.control
set num_threads=1

* The comparator holds either state at the operating current (hysteresis),
* so the replica current is swept down to it from 1 uA, where only ok high
* exists, as it would after release.
dc isense 1u 260n -20n
let last = length(v(ok)) - 1
let vg_leak = abs(i(vgate)[last]) * 1e9
let ok_v = v(ok)[last]
let sense_v = v(sense)[last]
echo "vg_leak_na = $&vg_leak"
echo "ok_v = $&ok_v"
echo "sense_v = $&sense_v"
.endc
.end
