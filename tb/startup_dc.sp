* GROVE startup_dc: start-up release against the top of the core's dead band, loop broken at vg

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/grove_core.spice
.include ../build/xschem/grove_ea.spice
.include ../build/xschem/grove_clkgen.spice
.include ../build/xschem/grove_startup.spice
.include ../build/xschem/grove_tapsel.spice
.include ../build/xschem/grove_filter.spice
.include ../build/xschem/grove_buf.spice
.include ../build/grove_seq.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* The leaves are wired exactly as in spice/grove.spice. Two elements are
* added: vlink, which ties vg to the gate port, and vreplica, which reads the
* replica current between the core's sense output and the start-up.
.subckt grove_open vdd vss en clk trim0 trim1 trim2 trim3 vref gate
xclkgen vdd vss en clk p1 p1b p2 p2b clko en_n grove_clkgen
xseq clko en ok fast follow vdd vss grove_seq
xcore vdd vss en_n vg va vb iamp ibuf sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fast grove_core
xea vdd vss en_n vb va vg iamp p1 p1b p2 p2b grove_ea
xstartup vdd vss en vg sense_startup ok okb grove_startup
xtapsel vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 trim0 trim1 trim2 trim3 tap grove_tapsel
xfilter vdd vss tap filt fast grove_filter
xbuf vdd vss okb filt vref vref ibuf follow grove_buf
vlink gate vg 0
vreplica sense sense_startup 0
.ends grove_open

* supply, static clock, enable and trim code 8
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_src 0 0
rclock clock_src clk 1k
venable en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref gate grove_open
cload vref 0 10p

* Mirror gate, as its source-gate voltage 0.2 V + |v(sweep)|. The forced vg
* breaks the loop and leaves the amplifier only pushing current into the
* source.
vsweep sweep 0 0
bgate vdd gate v=0.2+abs(v(sweep))

.include inc/nodeset.inc
.nodeset v(xgrove.sense_startup)=0.7

.control
set num_threads=1
save v(supply) v(xgrove.va) v(xgrove.vb) v(xgrove.ok) v.xgrove.vreplica#branch

* The sweep starts at a source-gate voltage of 0.6 V, where the operating-
* point hints hold, falls to 0.2 V (sweep at 0 V), where the start-up is
* engaged, and rises to 0.85 V. The release and the dead band are read on the
* rising half, with the start-up coming from its engaged state, and the level
* at which ok falls (i_hold) on the falling half. The first point away from
* 27 C, and each flip of the comparator between two sweep points, need the
* simulator's own fallbacks (dynamic gmin and source stepping, gminsteps=1
* and srcsteps=1) and a long direct Newton run, so the fixed ladder of the
* .option line is set back here. A DC sweep gets itl2 Newton iterations a
* point, not itl1.
option gminsteps=1 srcsteps=1 itl2=1000
dc vsweep -0.4 0.65 1m

* MSE, which feeds the replica, is a quarter of a core branch device.
let branch = 4 * v.xgrove.vreplica#branch
let signal = v(xgrove.va) - v(xgrove.vb)
let half = v(supply)[0] / 2
meas dc i_release find branch when v(xgrove.ok)=half rise=1 from=0
meas dc i_deadband find branch when signal=1m rise=1 from=0
meas dc i_operating find branch when signal=0 fall=1 from=0
meas dc i_hold find branch when v(xgrove.ok)=half fall=1 to=0

let release_margin = (i_release - i_deadband) / i_operating * 100
let i_release_ua = i_release * 1e6
let i_deadband_ua = i_deadband * 1e6
let i_operating_ua = i_operating * 1e6
let i_hold_ua = i_hold * 1e6
echo "release_margin_pct = $&release_margin"
echo "i_release_ua = $&i_release_ua"
echo "i_deadband_ua = $&i_deadband_ua"
echo "i_operating_ua = $&i_operating_ua"
echo "i_hold_ua = $&i_hold_ua"
.endc
.end
