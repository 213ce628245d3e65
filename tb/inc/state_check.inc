* Regulating state after an op, sequencer held done (fast and follow low); prints fast_v and core_ua, or stops the run
let vref_op = v(vref)
let ok_op = v(xgrove.ok)
let fast_op = v(xgrove.fast)
let follow_op = v(xgrove.follow)
let core_op = -i(vsupply) * 1e6
let supply_op = v(supply)
let regulating = (vref_op gt 0.55) and (vref_op lt 0.65) and (core_op gt 4) and (core_op lt 16)
let released = (ok_op gt supply_op / 2) and (fast_op lt 0.1) and (follow_op lt 0.1)
if regulating and released
  echo "fast_v = $&fast_op"
  echo "core_ua = $&core_op"
else
  echo "wrong state: vref $&vref_op V, supply current $&core_op uA, ok $&ok_op V, fast $&fast_op V, follow $&follow_op V"
  quit 1
end
