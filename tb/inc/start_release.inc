* Start benches from the counting sequencer to the figures (needs start_s and a paused transient)
* The deck pauses its transient while the sequencer counts (fast high) and sets
* start_s to the time the start begins. We resume to the release, record 20
* more chopping periods and take the figures.

* sequencer counting
let half = vecmax(v(supply)) / 2
let pause_s = time[length(time) - 1]
let fast_now = v(xgrove.fast)[length(time) - 1]
if fast_now lt half
  echo "wrong state: the sequencer is not counting at $&pause_s s (fast $&fast_now V)"
  quit 1
end
delete all
stop when v(xgrove.fast) < $&half
resume

* release
let release_s = time[length(time) - 1]
let fast_now = v(xgrove.fast)[length(time) - 1]
if fast_now gt half
  echo "wrong state: the sequencer did not finish, the transient stopped at $&release_s s"
  quit 1
end

* The dense comb stays on. A slow_cold run with the lean comb of
* clock_breakpoints_seq_done.inc from here stopped with a timestep too small
* at the fourth clock edge after the release.
let end_s = release_s + 100u
delete all
stop when time > $&end_s
resume

* state at the end: ok high, filter bypass released, mean supply current over
* the last 10 chopping periods in range
let last = length(time) - 1
let stop_s = time[last]

* The stop time above is printed with six digits, so the pause can come up to
* a few ns before end_s. A transient that broke off stops further back.
if stop_s lt end_s - 0.1u
  echo "wrong state: the transient stopped at $&stop_s s, before $&end_s s"
  quit 1
end
let ok_end = v(xgrove.ok)[last]
let fast_end = v(xgrove.fast)[last]
let final_from = end_s - 50u
let before_from = end_s - 100u
meas tran supply_mean avg i(vsupply) from=$&final_from to=$&end_s
let supply_ua = -supply_mean * 1e6
let released = (ok_end gt half) and (fast_end lt 0.1) and (supply_ua gt 4) and (supply_ua lt 16)
if released eq 0
  echo "wrong state: ok $&ok_end V, fast $&fast_end V, supply current $&supply_ua uA at the end"
  quit 1
end

* Final value over the last 10 chopping periods. The 10 periods before must
* agree within a tenth of the settling band, and the output must have entered
* the band before the final window, or the record is too short to judge.
meas tran vref_end avg v(vref) from=$&final_from to=$&end_s
meas tran vref_before avg v(vref) from=$&before_from to=$&final_from
let outside = abs(v(vref) - vref_end) gt 0.005 * vref_end
let settle_s = vecmax(time * outside)
let drift = abs(vref_end - vref_before)
if drift gt 0.0005 * vref_end
  echo "wrong state: the output moved by $&drift V between the last two 50 us windows"
  quit 1
end
if settle_s gt final_from
  echo "wrong state: the output was outside 0.5 % of final at $&settle_s s, inside the final window"
  quit 1
end

* Times from the start. Each is that of the last sample on the wrong side, so
* it is early by at most one step (250 ns).
let settle_ms = (settle_s - start_s) * 1e3
let ok_ms = (vecmax(time * (v(xgrove.ok) lt half)) - start_s) * 1e3
let release_ms = (vecmax(time * (v(xgrove.fast) gt half)) - start_s) * 1e3

* amplifier tail current and largest output once ok has first risen
meas tran ok_first when v(xgrove.ok)=half rise=1
meas tran tail_first find @n.xgrove.xea.xmnt.nsg13_lv_nmos[ids] when v(xgrove.ok)=half rise=1
meas tran vref_top max v(vref) from=$&ok_first to=$&end_s
let tail_ua = tail_first * 1e6
echo "settle_ms = $&settle_ms"
echo "ok_ms = $&ok_ms"
echo "release_ms = $&release_ms"
echo "tail_ua = $&tail_ua"
echo "vref_peak_v = $&vref_top"
echo "vref_final_v = $&vref_end"
echo "supply_ua = $&supply_ua"
