* Output over the window (50 to 100 us) against the output it settles to
* Once settled, the ripple filter carries no current but its leakage, so its
* output is the chopped mean of the tap less the drop that the leakage makes
* across the filter, and vref is that plus the buffer's offset. The including
* deck runs the tap with nothing drawing on it but that leakage up to 40 us,
* sets the variable settle_drop to the filter's drop (tap minus filter output
* in the operating point, in V) and the variable free_drift_limit_uv. The tap's chopped
* mean is taken over 35 to 40 us, and over 30 to 35 us to see that it has
* settled; a tap that moves by more than the limit between the two periods
* stops the run without a figure. Every window is whole chopping periods, and
* the deck puts a time point on each of their ends.
if $?free_drift_limit_uv = 0
  echo "no settled output: the deck sets no free_drift_limit_uv"
  quit 1
end
if $?settle_drop = 0
  echo "no settled output: the deck sets no settle_drop"
  quit 1
end
let settle_run_end = time[length(time) - 1]
if settle_run_end lt 99.999u
  echo "no settled output: the run ends at $&settle_run_end s, before 100 us"
  quit 1
end
meas tran settle_free_before avg v(xgrove.tap) from=30u to=35u
meas tran settle_free avg v(xgrove.tap) from=35u to=40u
meas tran settle_filt avg v(xgrove.filt) from=50u to=100u
meas tran settle_vref avg v(vref) from=50u to=100u

* A failed meas leaves an empty vector, which compares false, so we test for success.
let settle_measured = 0
if (settle_free_before > 0) and (settle_free > 0) and (settle_filt > 0) and (settle_vref > 0)
  let settle_measured = 1
end
if settle_measured eq 0
  echo "no settled output: v(xgrove.tap), v(xgrove.filt) or v(vref) is missing"
  quit 1
end

let free_drift_uv = (settle_free - settle_free_before) * 1e6
if abs(free_drift_uv) gt $free_drift_limit_uv
  echo "wrong state: the free tap moves by $&free_drift_uv uV between 30 to 35 us and 35 to 40 us"
  quit 1
end
let vref_settled = settle_free - ($settle_drop) + settle_vref - settle_filt
let settle_mv = abs(settle_vref - vref_settled) * 1e3
let settle_done = 0
if settle_mv >= 0
  let settle_done = 1
end
if settle_done eq 0
  echo "no settled output: the filter drop settle_drop = $settle_drop is not a number"
  quit 1
end
echo "free_drift_uv = $&free_drift_uv"
echo "vref_settled = $&vref_settled"
echo "settle_mv = $&settle_mv"
