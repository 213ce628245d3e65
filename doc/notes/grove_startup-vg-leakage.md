# grove_startup: off-state current into vg at fast_hot

## Symptom

tb/startup_off.sp holds vg at vdd - 0.6 V with a source, feeds sense with 260 nA and reads the current the released start-up takes from vg. The replica current of the running core is 261 nA at tt, 240 nA at slow_cold and 285 nA at fast_hot, so 260 nA keeps ok high at every corner. The bar is 0.3 nA.

| Corner | Current from vg |
|---|---|
| tt | 0.002 nA |
| slow_cold | 0.020 nA |
| fast_hot | 3.11 nA |

## Cause

Two devices hang on vg in the start-up. The pull-down stack XPD1 and XPD2 (lv NMOS, 1/1 um each, gate at 0 V once ok is high) leaks by subthreshold conduction, and at ff and 85 C with 0.72 V on its drain this is about 3.4 nA. The comparator's threshold copy XMR (thin-oxide PMOS, 0.75/50 um) has its gate on vg and returns about 0.27 nA of gate current into it, which partly cancels the stack. We split the two with scratch runs that moved one device's vg terminal at a time onto a separate source at the same voltage. At tt the two nearly cancel, which is why the tt figure is so small.

## Fix

The stack needs far less off current at fast_hot. In the same bench, with everything else unchanged:

| Pull-down stack | tt | slow_cold | fast_hot |
|---|---|---|---|
| lv NMOS 1/1 um (now) | 0.002 nA | 0.020 nA | 3.11 nA |
| lv NMOS 1/10 um | 0.034 nA | 0.020 nA | 0.70 nA |
| sg13_hv_nmos 1/1 um | 0.074 nA | 0.021 nA | 0.27 nA |

With the thick-oxide stack what is left is XMR's gate current, which only just meets 0.3 nA, so XMR wants a thick-oxide or smaller gate as well. We have not checked the pull-down strength of either stack against the amplifier at slow_cold, nor the start-up time, so the start-up benches have to be run again after the change.
