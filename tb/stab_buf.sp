* GROVE stab_buf: buffer loop gain at its feedback input with the 10 pF load

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* The top level again, with the loop brought out to two pins
.subckt grove_buffer_loop vdd vss en clk trim0 trim1 trim2 trim3 vref feedback

* clocks and enable
xclkgen vdd vss en clk p1 p1b p2 p2b clko en_n grove_clkgen
xseq clko en ok fast follow vdd vss grove_seq

* reference core loop
xcore vdd vss en_n vg va vb iamp ibuf sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fast grove_core
xea vdd vss en_n vb va vg iamp p1 p1b p2 p2b grove_ea
xstartup vdd vss en vg sense ok okb grove_startup

* trim, ripple filter and output
xtapsel vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 trim0 trim1 trim2 trim3 tap grove_tapsel
xfilter vdd vss tap filt fast grove_filter
xbuf vdd vss okb filt feedback vref ibuf follow grove_buf

.ends grove_buffer_loop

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

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref feedback grove_buffer_loop
cload vref 0 10p

* Middlebrook double injection: driver side vref, load side feedback
vinject feedback vref dc 0 ac 0
iinject 0 feedback dc 0 ac 0

.include inc/nodeset.inc
.nodeset v(feedback)=0.6 v(vref)=0.6

.control
set num_threads=1
.include inc/corner_start.inc
op
.include inc/state_check.inc

alter vinject acmag=1
alter iinject acmag=0
ac dec 20 10 100Meg
let voltage_ratio = -v(vref) / v(feedback)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100Meg
let current_ratio = ac2.i(vinject) / (1 - ac2.i(vinject))
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db=0
meas ac phase find loop_deg when loop_db=0
meas ac dc_gain_db find loop_db at=10
let pm = 180 + phase
let fc = crossover / 1e3

* A loop that lost its operating point shows little gain at 10 Hz.
if dc_gain_db gt 20
  echo "pm_deg = $&pm"
  echo "fc_khz = $&fc"
else
  echo "wrong state: loop gain $&dc_gain_db dB at 10 Hz"
  quit 1
end
.endc
.end
