* grove_buf block testbench: loop gain, PSRR, noise, offset, power-down
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/grove_buf.spice

.param vdd=1.2 vin=0.6 ibias=0.25u
.option method=gear reltol=1e-4 itl1=300

* The operating point can fail at ss, cold, and then comes silently from a
* pseudo-transient run; the nodesets and the raised itl1 avoid that.
.nodeset v(outa)={vin} v(fba)={vin} v(outb)={vin} v(fbb)={vin}

* shared
Vss vss 0 0
Venable en_n 0 0
Vin inp 0 dc {vin} ac 0

* copy a: operating point, voltage injection, PSRR, noise
Vsupa supa 0 dc {vdd} ac 0
Rsupa supa vdda 10
Vmeasa vdda vddca 0
Ibiasa vdda biasa {ibias}
Xa vddca vss en_n inp fba outa biasa vss grove_buf
Cloada outa 0 10p
Vinja fba outa dc 0 ac 1

* copy b: current injection
Vsupb supb 0 dc {vdd}
Rsupb supb vddb 10
Ibiasb vddb biasb {ibias}
Xb vddb vss en_n inp fbb outb biasb vss grove_buf
Cloadb outb 0 10p
Vinjb fbb outb dc 0
Iinjb 0 outb dc 0 ac 1

* copy c: disabled
Vsupc supc 0 dc {vdd}
Rsupc supc vddc 10
Vmeasc vddc vddcc 0
Ibiasc vddc biasc {ibias}
Xc vddcc vss supc inp outc outc biasc vss grove_buf
Cloadc outc 0 10p

.control
set num_threads=1

* operating point
op
let idd_ua = i(Vmeasa)*1e6
let offset_mv = (v(outa)-v(inp))*1e3
let off_out_mv = v(outc)*1e3
let off_idd_na = i(Vmeasc)*1e9
print idd_ua offset_mv off_out_mv off_idd_na

* loop gain, double injection at the feedback node (Tian)
ac dec 40 1 100meg
let tv = -v(outa)/v(fba)
let ix = -i(Vinjb)
let ti = (1-ix)/ix
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1
meas ac crossover_hz when loop_db=0
meas ac phase_cross find loop_ph when loop_db=0
meas ac gain_180_db find loop_db when loop_ph=-180
let phase_margin = phase_cross+180
let gain_margin_db = -gain_180_db
print phase_margin gain_margin_db

* supply rejection of the buffer alone in unity gain
alter Vinja acmag=0
alter Iinjb acmag=0
alter Vsupa acmag=1
ac dec 20 10 1meg
let psrr = -db(v(outa))
meas ac psrr_100_db find psrr at=100
meas ac psrr_1k_db find psrr at=1k
meas ac psrr_10k_db find psrr at=10k
alter Vsupa acmag=0

* output noise with a quiet input
noise v(outa) Vin dec 20 10 10k
let noise_out_uv = onoise_total*1e6
let noise_in_uv = inoise_total*1e6
print noise_out_uv noise_in_uv
.endc
.end
