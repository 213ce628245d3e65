* Cold-corner start: analog hints from a temperature sweep out of 27 C

* Below about 10 C Newton diverges from the typical hints, so the hints are
* taken from the last point of a sweep and the circuit is rebuilt with them
* (doc/notes/corner-operating-point.md).
if $temp lt 27
  set corner_temp = $temp
  option itl2=1000
  dc temp 27 $corner_temp -1

  let start_value = v(xgrove.vg)[length(v(xgrove.vg)) - 1]
  alterparam start_vg = $&start_value
  let start_value = v(xgrove.va)[length(v(xgrove.va)) - 1]
  alterparam start_va = $&start_value
  let start_value = v(xgrove.vb)[length(v(xgrove.vb)) - 1]
  alterparam start_vb = $&start_value
  let start_value = v(xgrove.t8)[length(v(xgrove.t8)) - 1]
  alterparam start_t8 = $&start_value
  let start_value = v(xgrove.xcore.vgf)[length(v(xgrove.xcore.vgf)) - 1]
  alterparam start_vgf = $&start_value
  let start_value = v(xgrove.xcore.vcas)[length(v(xgrove.xcore.vcas)) - 1]
  alterparam start_vcas = $&start_value
  let start_value = v(xgrove.xcore.ca)[length(v(xgrove.xcore.ca)) - 1]
  alterparam start_ca = $&start_value
  let start_value = v(xgrove.xcore.cb)[length(v(xgrove.xcore.cb)) - 1]
  alterparam start_cb = $&start_value
  let start_value = v(xgrove.xcore.co)[length(v(xgrove.xcore.co)) - 1]
  alterparam start_co = $&start_value
  let start_value = v(xgrove.xea.pbias)[length(v(xgrove.xea.pbias)) - 1]
  alterparam start_pbias = $&start_value
  let start_value = v(xgrove.xea.pcas)[length(v(xgrove.xea.pcas)) - 1]
  alterparam start_pcas = $&start_value
  let start_value = v(xgrove.xea.ncas)[length(v(xgrove.xea.ncas)) - 1]
  alterparam start_ncas = $&start_value
  let start_value = v(xgrove.xea.nd)[length(v(xgrove.xea.nd)) - 1]
  alterparam start_nd = $&start_value
  let start_value = v(xgrove.xea.tail)[length(v(xgrove.xea.tail)) - 1]
  alterparam start_tail = $&start_value
  let start_value = v(xgrove.xea.a1)[length(v(xgrove.xea.a1)) - 1]
  alterparam start_a1 = $&start_value
  let start_value = v(xgrove.xea.a2)[length(v(xgrove.xea.a2)) - 1]
  alterparam start_a2 = $&start_value
  let start_value = v(xgrove.xea.f1)[length(v(xgrove.xea.f1)) - 1]
  alterparam start_f1 = $&start_value
  let start_value = v(xgrove.xea.f2)[length(v(xgrove.xea.f2)) - 1]
  alterparam start_f2 = $&start_value
  let start_value = v(xgrove.iamp)[length(v(xgrove.iamp)) - 1]
  alterparam start_iamp = $&start_value
  let start_value = v(xgrove.xcore.nb)[length(v(xgrove.xcore.nb)) - 1]
  alterparam start_nb = $&start_value
  let start_value = v(xgrove.xstartup.col)[length(v(xgrove.xstartup.col)) - 1]
  alterparam start_col = $&start_value
  let start_value = v(xgrove.sense)[length(v(xgrove.sense)) - 1]
  alterparam start_sense = $&start_value
  let start_value = v(xgrove.tap)[length(v(xgrove.tap)) - 1]
  alterparam start_tap = $&start_value
  let start_value = v(xgrove.filt)[length(v(xgrove.filt)) - 1]
  alterparam start_filt = $&start_value
  let start_value = v(vref)[length(v(vref)) - 1]
  alterparam start_vref = $&start_value
  let start_value = v(xgrove.xbuf.drive)[length(v(xgrove.xbuf.drive)) - 1]
  alterparam start_drive = $&start_value
  let start_value = v(xgrove.xbuf.mirror)[length(v(xgrove.xbuf.mirror)) - 1]
  alterparam start_mirror = $&start_value
  let start_value = v(xgrove.xbuf.tail)[length(v(xgrove.xbuf.tail)) - 1]
  alterparam start_buf_tail = $&start_value
  let start_value = v(xgrove.xbuf.split_p)[length(v(xgrove.xbuf.split_p)) - 1]
  alterparam start_split_p = $&start_value
  let start_value = v(xgrove.xbuf.split_n)[length(v(xgrove.xbuf.split_n)) - 1]
  alterparam start_split_n = $&start_value
  reset
end
