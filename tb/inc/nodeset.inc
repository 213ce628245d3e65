* Operating-point hints for the regulating state; the loop also has a zero-current state
* The analog hints are parameters so that inc/corner_start.inc can replace
* them with the values of a temperature sweep at the cold corners.
.param start_vg={vdd-0.6} start_va=0.56 start_vb=0.56 start_t8=0.6
.param start_vgf={vdd-0.6} start_vcas=0.44 start_ca={vdd-0.3} start_cb={vdd-0.3} start_co={vdd-0.3}
.param start_pbias={vdd-0.53} start_pcas={vdd-0.6} start_ncas=0.6 start_nd=0.4 start_tail=0.38
.param start_a1={vdd-0.25} start_a2={vdd-0.25} start_f1={vdd-0.25} start_f2={vdd-0.25}
.param start_iamp=0.4 start_nb=0.4 start_col={vdd-0.5} start_sense=0.7
.param start_tap=0.6 start_filt=0.6 start_vref=0.6
.param start_drive={vdd-0.5} start_mirror={vdd-0.5} start_buf_tail=0.3 start_split_p=0.35 start_split_n=0.35

.nodeset v(xgrove.vg)={start_vg} v(xgrove.va)={start_va} v(xgrove.vb)={start_vb} v(xgrove.t8)={start_t8}
.nodeset v(xgrove.xcore.vgf)={start_vgf} v(xgrove.xcore.vcas)={start_vcas} v(xgrove.xcore.ca)={start_ca} v(xgrove.xcore.cb)={start_cb} v(xgrove.xcore.co)={start_co}
.nodeset v(xgrove.xea.pbias)={start_pbias} v(xgrove.xea.pcas)={start_pcas} v(xgrove.xea.ncas)={start_ncas} v(xgrove.xea.nd)={start_nd} v(xgrove.xea.tail)={start_tail}
.nodeset v(xgrove.xea.a1)={start_a1} v(xgrove.xea.a2)={start_a2} v(xgrove.xea.f1)={start_f1} v(xgrove.xea.f2)={start_f2}
.nodeset v(xgrove.iamp)={start_iamp} v(xgrove.xcore.nb)={start_nb} v(xgrove.ok)={vdd} v(xgrove.xstartup.cmp)={vdd} v(xgrove.okb)=0 v(xgrove.xstartup.col)={start_col} v(xgrove.sense)={start_sense}
.nodeset v(xgrove.tap)={start_tap} v(xgrove.filt)={start_filt} v(vref)={start_vref}
.nodeset v(xgrove.p1)=0 v(xgrove.p1b)={vdd} v(xgrove.p2)={vdd} v(xgrove.p2b)=0 v(xgrove.clko)=0 v(xgrove.en_n)=0 v(xgrove.fast)=0 v(xgrove.follow)=0 v(xgrove.xbuf.follow_n)={vdd}
.nodeset v(xgrove.xbuf.drive)={start_drive} v(xgrove.xbuf.mirror)={start_mirror} v(xgrove.xbuf.tail)={start_buf_tail} v(xgrove.xbuf.split_p)={start_split_p} v(xgrove.xbuf.split_n)={start_split_n}
.include build/state/seq_done.inc
.include build/state/clkgen_low.inc
