* grove_buf step testbench: enable, input and load steps
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/grove_buf.spice

.param vdd=1.2 vin=0.6 ibias=0.25u
.option method=gear reltol=1e-4 itl1=300 noinit

* Every copy starts enabled at its working point and is taken to the start
* state of its step at 10 us. An operating point with the cell disabled or
* with inp at 0 V fails at ss, cold, and its pseudo-transient fallback can
* leave the output far from the right state.
.nodeset v(outc)={vin} v(outd)={vin} v(oute)={vin-0.01} v(outf)={vin}

Vss vss 0 0
Venable en_n 0 0
Vin inp 0 {vin}

* copy c: disabled from 10 us to 100 us
Vsupc supc 0 dc {vdd}
Rsupc supc vddc 10
Ibiasc vddc biasc {ibias}
Venc enc 0 pwl(0 0 10u 0 10.002u {vdd} 100u {vdd} 100.002u 0)
Xc vddc vss enc inp outc outc biasc vss grove_buf
Cloadc outc 0 10p

* copy d: inp at 0 V from 10 us, steps back to vin at 100 us
Vsupd supd 0 dc {vdd}
Rsupd supd vddd 10
Ibiasd vddd biasd {ibias}
Vind inpd 0 pwl(0 {vin} 10u {vin} 10.002u 0 100u 0 100.002u {vin})
Xd vddd vss en_n inpd outd outd biasd vss grove_buf
Cloadd outd 0 10p

* copy e: 10 mV input step at 100 us
Vsupe supe 0 dc {vdd}
Rsupe supe vdde 10
Ibiase vdde biase {ibias}
Vine inpe 0 pwl(0 {vin-0.01} 100u {vin-0.01} 100.002u {vin})
Xe vdde vss en_n inpe oute oute biase vss grove_buf
Cloade oute 0 10p

* copy f: 0.1 uA load step at 100 us
Vsupf supf 0 dc {vdd}
Rsupf supf vddf 10
Ibiasf vddf biasf {ibias}
Xf vddf vss en_n inp outf outf biasf vss grove_buf
Cloadf outf 0 10p
Iloadf outf 0 pwl(0 0 100u 0 100.002u 0.1u)

.control
set num_threads=1
tran 10n 400u

* state just before the steps
meas tran start_c find v(outc) at=99u
meas tran start_d find v(outd) at=99u

* settling to 0.5 % of the final value
let final_c = v(outc)[length(v(outc))-1]
let final_d = v(outd)[length(v(outd))-1]
let final_e = v(oute)[length(v(oute))-1]
let final_f = v(outf)[length(v(outf))-1]
let error_c = abs(v(outc)-final_c)/final_c
let error_d = abs(v(outd)-final_d)/final_d
meas tran enable_settle when error_c=0.005 fall=last
meas tran step_settle when error_d=0.005 fall=last
let enable_settle_us = (enable_settle-100u)*1e6
let step_settle_us = (step_settle-100u)*1e6

* small steps
meas tran small_peak max v(oute) from=100u to=400u
meas tran load_dip min v(outf) from=100u to=400u
meas tran load_peak max v(outf) from=100u to=400u
let small_overshoot_pct = (small_peak-final_e)/0.01*100
let load_dip_uv = (final_f-load_dip)*1e6
let load_overshoot_pct = (load_peak-final_f)/(final_f-load_dip)*100

print final_c final_d enable_settle_us step_settle_us
print small_overshoot_pct load_dip_uv load_overshoot_pct
.endc
.end
