* Start benches from the counting sequencer to the figures (needs start_s and a paused transient)
* The deck pauses its transient while the sequencer counts (fast high) and sets
* start_s to the time the start begins. We resume to the buffer's hand-over and
* to the release, record until the output has settled, and take the figures.
* rusage after each part gives the Newton iterations it took.

* sequencer counting
let half = vecmax(v(supply)) / 2
let pause_s = time[length(time) - 1]
let fast_now = v(xgrove.fast)[length(time) - 1]
if fast_now lt half
  echo "wrong state: the sequencer is not counting at $&pause_s s (fast $&fast_now V)"
  quit 1
end
echo "part: start, to $&pause_s s"
rusage trantime tranpoints totiter traniter

* buffer hand-over: follow falls 64 cycles after the reset is released
delete all
stop when v(xgrove.follow) < $&half
resume
let handover_s = time[length(time) - 1]
let follow_now = v(xgrove.follow)[length(time) - 1]
let fast_now = v(xgrove.fast)[length(time) - 1]
if (follow_now gt half) or (fast_now lt half)
  echo "wrong state: no hand-over while fast is high, the transient stopped at $&handover_s s"
  quit 1
end
echo "part: follow, to $&handover_s s"
rusage trantime tranpoints totiter traniter

* Tap, filter and output over the last chopping period before the hand-over.
* While the buffer follows, nothing loads the tap, so both should be near zero.
let before_handover = handover_s - 5u
let tap_minus_filt = v(xgrove.tap) - v(xgrove.filt)
let filt_minus_vref = v(xgrove.filt) - v(vref)
meas tran tap_filt_mean avg tap_minus_filt from=$&before_handover to=$&handover_s
meas tran filt_vref_mean avg filt_minus_vref from=$&before_handover to=$&handover_s

* release
delete all
stop when v(xgrove.fast) < $&half
resume
let release_s = time[length(time) - 1]
let fast_now = v(xgrove.fast)[length(time) - 1]
if fast_now gt half
  echo "wrong state: the sequencer did not finish, the transient stopped at $&release_s s"
  quit 1
end
echo "part: hand-over to release, to $&release_s s"
rusage trantime tranpoints totiter traniter

* Final value. The filter has no DC load, so once its bypass is open it settles
* to the mean of the tap, and the output sits the buffer's offset above that.
* Both are means over whole chopping periods of the last 50 us. We record in
* 50 us parts after the release until the output's own mean over the last
* 50 us is within 0.25 % of that final value, at most eight parts. The filter's
* slow mode then carries the output further in, so it never leaves the 0.5 %
* band after the record ends.
let part_count = 0
let inside = 0
let end_s = release_s
while (inside eq 0) and (part_count lt 8)
  let part_count = part_count + 1
  let end_s = release_s + 50u * part_count
  delete all
  stop when time > $&end_s
  resume
  let stop_s = time[length(time) - 1]

  * The stop time is printed with six digits, so the pause can come up to a few
  * ns before end_s. A transient that broke off stops further back.
  if stop_s lt end_s - 0.1u
    echo "wrong state: the transient stopped at $&stop_s s, before $&end_s s"
    quit 1
  end
  let final_from = end_s - 50u
  meas tran tap_end avg v(xgrove.tap) from=$&final_from to=$&end_s
  let buffer_offset = v(vref) - v(xgrove.filt)
  meas tran offset_end avg buffer_offset from=$&final_from to=$&end_s
  meas tran vref_end avg v(vref) from=$&final_from to=$&end_s
  let vref_final = tap_end + offset_end
  if abs(vref_end - vref_final) lt 0.0025 * vref_final
    let inside = 1
  end
end
echo "part: after release, $&part_count parts of 50 us, to $&end_s s"
rusage trantime tranpoints totiter traniter
if inside eq 0
  echo "wrong state: the output mean $&vref_end V is still outside 0.25 % of $&vref_final V at $&end_s s"
  quit 1
end

* state at the end: ok high, filter bypass released, supply current in range
let last = length(time) - 1
let ok_end = v(xgrove.ok)[last]
let fast_end = v(xgrove.fast)[last]
meas tran supply_mean avg i(vsupply) from=$&final_from to=$&end_s
let supply_ua = -supply_mean * 1e6
let released = (ok_end gt half) and (fast_end lt 0.1) and (supply_ua gt 4) and (supply_ua lt 16)
if released eq 0
  echo "wrong state: ok $&ok_end V, fast $&fast_end V, supply current $&supply_ua uA at the end"
  quit 1
end

* Times from the start. Each is that of the last sample on the wrong side, so
* it is early by at most one step (250 ns).
let outside = abs(v(vref) - vref_final) gt 0.005 * vref_final
let settle_s = vecmax(time * outside)
let settle_ms = (settle_s - start_s) * 1e3
let ok_ms = (vecmax(time * (v(xgrove.ok) lt half)) - start_s) * 1e3
let handover_ms = (handover_s - start_s) * 1e3
let release_ms = (release_s - start_s) * 1e3
let tap_filt_mv = tap_filt_mean * 1e3
let filt_vref_mv = filt_vref_mean * 1e3

* amplifier tail current, its bias and the largest output once ok has first risen
meas tran ok_first when v(xgrove.ok)=half rise=1
meas tran tail_first find @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids] when v(xgrove.ok)=half rise=1
meas tran tail_end avg @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids] from=$&final_from to=$&end_s
meas tran vref_top max v(vref) from=$&ok_first to=$&end_s
let tail_ua = tail_first * 1e6
let tail_fraction = tail_first / tail_end
echo "settle_ms = $&settle_ms"
echo "ok_ms = $&ok_ms"
echo "handover_ms = $&handover_ms"
echo "release_ms = $&release_ms"
echo "tap_filt_mv = $&tap_filt_mv"
echo "filt_vref_mv = $&filt_vref_mv"
echo "tail_ua = $&tail_ua"
echo "tail_fraction = $&tail_fraction"
echo "vref_peak_v = $&vref_top"
echo "vref_final_v = $&vref_final"
echo "supply_ua = $&supply_ua"
