* grove_ea alone: input offset and open-loop gain with the switches held in phase 1
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/grove_ea.spice

.param vdd=1.2 vcm=0.55 ibias=0.3u
.param vout={vdd-0.6}
.option method=gear reltol=1e-4 itl1=1000

* Newton diverges on this amplifier from a poor start (PSP has no step limiting), so every node
* gets a hint near the typical answer. The .ac analysis solves its operating point again, from
* hints that the op answer replaces.
.param start_out={vout} start_tail={vcm-0.2} start_a1={vdd-0.29} start_a2={vdd-0.29} start_nd=0.43
.nodeset v(out)={start_out} v(inp)={vcm} v(inn)={vcm} v(feedback)={vcm} v(xea.g1)={vcm} v(xea.g2)={vcm}
.nodeset v(xea.tail)={start_tail} v(xea.a1)={start_a1} v(xea.a2)={start_a2} v(xea.f1)={start_a1} v(xea.f2)={start_a2}
.nodeset v(xea.pbias)={vdd-0.54} v(xea.pcas)={vdd-0.68} v(xea.ncas)=0.61 v(xea.nd)={start_nd} v(xea.s1)=0.35
.nodeset v(xea.nn)=0.16 v(xea.nn2)=0.07 v(ibias)=0.24

* supply, bias and phase 1 held
vsupply supply 0 {vdd}
rsupply supply vdd 10
vmeasure vdd vdd_ea 0
ibias vdd ibias {ibias}
venable en_n 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

xea vdd_ea 0 en_n inp inn out ibias p1 p1b p2 p2b grove_ea
cload out vdd 30p

* inputs through the core's node impedances: vb (R1 and Q2 beside R2) and va (Q1 beside R2)
vcommon common 0 {vcm}
rinp common inp 150k
rinn feedback inn 50k

* DC servo holds out at vout; at 1 mHz the loop is open and the test signal drives inn
eservo follow 0 out 0 1
vshift follow servo {vout-vcm}
lservo servo feedback 1e9
ctest feedback test 1e3
vtest test 0 dc 0 ac 1

.control
set num_threads=1
op

* state: servo at its target, tail source saturated, supply current of the bias tree
let out_op = v(out)
let tail_op = v(xea.tail)
let idd_op = i(vmeasure) * 1e6
let offset_mv = (v(inp) - v(inn)) * 1e3
let out_target = v(supply) - 0.6
let reached = (abs(out_op - out_target) lt 0.05) and (tail_op gt 0.15) and (tail_op lt 0.6) and (idd_op gt 2) and (idd_op lt 8)
if reached
  echo "out_v = $&out_op"
  echo "tail_v = $&tail_op"
  echo "idd_ua = $&idd_op"
else
  echo "wrong state: out $&out_op V, tail $&tail_op V, supply $&idd_op uA, offset $&offset_mv mV"
  quit 1
end

* offset magnitude, judged against a lone max
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_abs_mv"

let start_value = v(out)
alterparam start_out = $&start_value
let start_value = v(xea.tail)
alterparam start_tail = $&start_value
let start_value = v(xea.a1)
alterparam start_a1 = $&start_value
let start_value = v(xea.a2)
alterparam start_a2 = $&start_value
let start_value = v(xea.nd)
alterparam start_nd = $&start_value
reset

ac lin 1 1m 1m
let gain_db = db(v(out) / (v(inp) - v(inn)))
echo "gain_db = $&gain_db"
.endc
.end
